import os

# the six-byte HEADER record that opens every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read(path, db):
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist or is not a file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))

    # Check the header first, because KLayout reads other formats as well.
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file, it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path} as GDS: {error}") from error
    return layout
