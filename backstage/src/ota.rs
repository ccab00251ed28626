use crate::route::{
    centred, channel_top, extent, flanks, line, merge_wells, middle, ports, reach, snap, spread, Edge, Placed, Router, Row,
    CLEAR, EDGE, GAP, LANDING, STRAP, WIRE,
};
use binrez::cell::{Cell, Direction, Port, Primitive};
use binrez::geom::{Nm, Placement, Point, Rect};
use binrez::mos::{Arrangement, Flavour, Mirror, Mos, Pair};
use binrez::tech;
use binrez::Error;
use std::collections::BTreeMap;
use std::rc::Rc;

/// The fully differential telescopic cascode. The pair and the load count
/// their fingers a side, and the tail those of its reference.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ota {
    pub pair: Row,
    pub tail: Row,
    pub tail_ratio: usize,
    pub ncascode: Row,
    pub pcascode: Row,
    pub load: Row,
}

pub const OTA: Ota = Ota {
    pair: Row::new(9000, 500, 8),
    tail: Row::new(5000, 500, 2),
    tail_ratio: 26,
    ncascode: Row::new(9000, 500, 4),
    pcascode: Row::new(9000, 500, 8),
    load: Row::new(9000, 500, 8),
};

/// The bias cell: the IBIAS and VBP mirrors, the two tail sources and the
/// stacked diodes that set the cascode gates. Each mirror counts the fingers
/// of its reference.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bias {
    pub ibias_mirror: Row,
    pub ibias_ratio: usize,
    pub vcasp_sink: Row,
    pub vbp_mirror: Row,
    pub vbp_ratio: usize,
    pub source: Row,
    pub vcasn_diode: Row,
    pub vcasn_bottom: Row,
    pub vcasp_diode: Row,
    pub vcasp_top: Row,
}

pub const OTA_BIAS: Bias = Bias {
    ibias_mirror: Row::new(1300, 500, 4),
    ibias_ratio: 1,
    vcasp_sink: Row::new(1300, 500, 4),
    vbp_mirror: Row::new(1650, 500, 4),
    vbp_ratio: 1,
    source: Row::new(1650, 500, 4),
    vcasn_diode: Row::new(1650, 500, 2),
    vcasn_bottom: Row::new(420, 1200, 1),
    vcasp_diode: Row::new(1650, 500, 4),
    vcasp_top: Row::new(800, 500, 1),
};

pub const OTA_PORTS: [(&str, Direction); 10] = [
    ("INP", Direction::Input),
    ("INN", Direction::Input),
    ("OUTP", Direction::Output),
    ("OUTN", Direction::Output),
    ("CMFB", Direction::Input),
    ("ITAIL", Direction::Input),
    ("VCASN", Direction::Input),
    ("VCASP", Direction::Input),
    ("VDD", Direction::Inout),
    ("VSS", Direction::Inout),
];

pub const BIAS_PORTS: [(&str, Direction); 8] = [
    ("IBIAS", Direction::Input),
    ("ITAIL1", Direction::Output),
    ("ITAIL2", Direction::Output),
    ("VBP", Direction::Output),
    ("VCASN", Direction::Output),
    ("VCASP", Direction::Output),
    ("VDD", Direction::Inout),
    ("VSS", Direction::Inout),
];

impl Ota {
    pub fn pair(&self) -> Pair {
        Pair::new("ota_pair", Flavour::Nfet, self.pair.finger, self.pair.fingers, Arrangement::Abba)
    }

    pub fn tail(&self) -> Mirror {
        Mirror::new("ota_tail", Flavour::Nfet, self.tail.finger, self.tail.fingers, self.tail_ratio, Arrangement::Abba)
    }

    pub fn ncascode(&self) -> Mos {
        Mos::new("ota_ncascode", Flavour::Nfet, self.ncascode.finger, self.ncascode.fingers)
    }

    pub fn pcascode(&self) -> Mos {
        Mos::new("ota_pcascode", Flavour::Pfet, self.pcascode.finger, self.pcascode.fingers)
    }

    pub fn load(&self) -> Pair {
        Pair::new("ota_load", Flavour::Pfet, self.load.finger, self.load.fingers, Arrangement::Abba)
    }
}

impl Bias {
    pub fn ibias_mirror(&self) -> Mirror {
        let row = self.ibias_mirror;
        Mirror::new("ota_bias_nmirror", Flavour::Nfet, row.finger, row.fingers, self.ibias_ratio, Arrangement::Abba)
    }

    pub fn vcasp_sink(&self) -> Mos {
        Mos::new("ota_bias_sink", Flavour::Nfet, self.vcasp_sink.finger, self.vcasp_sink.fingers)
    }

    pub fn vbp_mirror(&self) -> Mirror {
        let row = self.vbp_mirror;
        Mirror::new("ota_bias_pmirror", Flavour::Pfet, row.finger, row.fingers, self.vbp_ratio, Arrangement::Abba)
    }

    pub fn source(&self) -> Mos {
        Mos::new("ota_bias_source", Flavour::Pfet, self.source.finger, self.source.fingers)
    }

    pub fn vcasn_diode(&self) -> Mos {
        Mos::new("ota_bias_ndiode", Flavour::Nfet, self.vcasn_diode.finger, self.vcasn_diode.fingers)
    }

    pub fn vcasn_bottom(&self) -> Mos {
        Mos::new("ota_bias_nbottom", Flavour::Nfet, self.vcasn_bottom.finger, self.vcasn_bottom.fingers)
    }

    pub fn vcasp_diode(&self) -> Mos {
        Mos::new("ota_bias_pdiode", Flavour::Pfet, self.vcasp_diode.finger, self.vcasp_diode.fingers)
    }

    pub fn vcasp_top(&self) -> Mos {
        Mos::new("ota_bias_ptop", Flavour::Pfet, self.vcasp_top.finger, self.vcasp_top.fingers)
    }
}

/// The rows stacked bottom up as tail, NMOS cascodes round the input pair,
/// and PMOS cascodes round the load, with the pair, the tail and the load
/// centred on one axis and each cascode the mirror image of its twin.
///
/// Inter-row wiring is met3 upwards and met2 across. The tail current rises
/// from the tail to the pair's source, and the pair's and load's drains
/// jog to the cascodes in the gaps between rows. The outputs run up the
/// side channels. The input gates meet the input line between the tail and
/// the pair, and the cascode and load gates their lines between the NMOS
/// and PMOS rows. VSS is a strap over the tail's ring, with the other NMOS
/// rings joined to the tail's by met1, and VDD a strap over the PMOS rings.
impl Primitive for Ota {
    fn name(&self) -> String {
        "ota".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        ports(&OTA_PORTS)
    }

    fn build(&self) -> Result<Cell, Error> {
        let tail_cell = Rc::new(self.tail().cell()?);
        let pair_cell = Rc::new(self.pair().cell()?);
        let ncascode_cell = Rc::new(self.ncascode().cell()?);
        let pcascode_cell = Rc::new(self.pcascode().cell()?);
        let load_cell = Rc::new(self.load().cell()?);
        let mut router = Router::new(Cell::with_ports(&self.name(), &self.ports())?);

        // tail, then the pair and its cascodes with bottoms aligned
        let tail = router.place(
            "TAIL",
            &tail_cell,
            centred(&tail_cell, 0)?,
            &[("IN", "ITAIL"), ("OUT", "TAIL"), ("S", "VSS"), ("B", "VSS")],
        )?;
        let input_channel = tail.bbox().y1;
        let nmos = channel_top(input_channel, 1);
        let pair = router.place(
            "PAIR",
            &pair_cell,
            centred(&pair_cell, nmos)?,
            &[("DA", "X1"), ("DB", "X2"), ("GA", "INP"), ("GB", "INN"), ("S", "TAIL"), ("B", "VSS")],
        )?;
        let pair_reach = reach(&pair);
        let (left, right) = flanks(&ncascode_cell, pair_reach, nmos);
        let ncas_left =
            router.place("NCASL", &ncascode_cell, left, &[("D", "OUTN"), ("G", "VCASN"), ("S", "X1"), ("B", "VSS")])?;
        let ncas_right =
            router.place("NCASR", &ncascode_cell, right, &[("D", "OUTP"), ("G", "VCASN"), ("S", "X2"), ("B", "VSS")])?;

        // the load and its cascodes with tops aligned
        let gate_channel = [&pair, &ncas_left, &ncas_right].iter().map(|row| row.bbox().y1).max().unwrap_or(nmos);
        let pmos_top = channel_top(gate_channel, 3) + extent(&load_cell).height().max(extent(&pcascode_cell).height());
        let load = router.place(
            "LOAD",
            &load_cell,
            centred(&load_cell, pmos_top - extent(&load_cell).height())?,
            &[("DA", "Y1"), ("DB", "Y2"), ("GA", "CMFB"), ("GB", "CMFB"), ("S", "VDD"), ("B", "VDD")],
        )?;
        let load_reach = reach(&load);
        let (left, right) = flanks(&pcascode_cell, load_reach, pmos_top - extent(&pcascode_cell).height());
        let pcas_left =
            router.place("PCASL", &pcascode_cell, left, &[("D", "OUTN"), ("G", "VCASP"), ("S", "Y1"), ("B", "VDD")])?;
        let pcas_right =
            router.place("PCASR", &pcascode_cell, right, &[("D", "OUTP"), ("G", "VCASP"), ("S", "Y2"), ("B", "VDD")])?;
        merge_wells(&mut router.cell, &[&pcas_left, &load, &pcas_right]);

        // side channels and edges
        let outn = ncas_left.bbox().x0.min(pcas_left.bbox().x0) - CLEAR - LANDING / 2;
        let outp = ncas_right.bbox().x1.max(pcas_right.bbox().x1) + CLEAR + LANDING / 2;
        let left_edge = tail.bbox().x0.min(outn - LANDING / 2) - EDGE;
        let right_edge = tail.bbox().x1.max(outp + LANDING / 2) + EDGE;

        // tail current
        for x in spread(pair.diffusion()?, 3) {
            router.riser(x, middle(&tail.pin("OUT")?), middle(&pair.pin("S")?), "TAIL")?;
        }
        router.extend(tail.pin("IN")?, left_edge + LANDING / 2, "ITAIL")?;
        let itail = tail.pin("IN")?;
        router.pin(tech::M2, Rect::new(left_edge, itail.y0, left_edge + EDGE, itail.y1), "ITAIL")?;

        // drains to the cascodes
        router.jog(ncas_left.pin("S")?, pair.pin("DA")?, -pair_reach - GAP / 2, "X1")?;
        router.jog(ncas_right.pin("S")?, pair.pin("DB")?, pair_reach + GAP / 2, "X2")?;
        router.jog(pcas_left.pin("S")?, load.pin("DA")?, -load_reach - GAP / 2, "Y1")?;
        router.jog(pcas_right.pin("S")?, load.pin("DB")?, load_reach + GAP / 2, "Y2")?;

        // outputs up the side channels, out to the edges between the rows
        let y = snap((gate_channel + channel_top(gate_channel, 3)) / 2);
        for (net, x, ncas, pcas, pin) in [
            ("OUTN", outn, &ncas_left, &pcas_left, Rect::new(left_edge, y - WIRE / 2, left_edge + EDGE, y + WIRE / 2)),
            ("OUTP", outp, &ncas_right, &pcas_right, Rect::new(right_edge - EDGE, y - WIRE / 2, right_edge, y + WIRE / 2)),
        ] {
            let (low, high) = (ncas.pin("D")?, pcas.pin("D")?);
            router.extend(low, x, net)?;
            router.extend(high, x, net)?;
            router.riser(x, middle(&low), middle(&high), net)?;
            router.add(tech::MET3, Rect::new(pin.x0.min(x), pin.y0, pin.x1.max(x), pin.y1), net)?;
            router.pin(tech::M3, pin, net)?;
        }

        // input gates
        let y = line(input_channel, 0);
        let x = router.pad_to_line(&pair, "GA", y, "INP")?;
        router.line(y, &[x], "INP", Edge::Left, left_edge)?;
        let x = router.pad_to_line(&pair, "GB", y, "INN")?;
        router.line(y, &[x], "INN", Edge::Right, right_edge)?;

        // cascode and load gates
        let mut xs: BTreeMap<&str, Vec<Nm>> = BTreeMap::new();
        for (index, net, rows) in [
            (0, "VCASN", [(&ncas_left, "G"), (&ncas_right, "G")]),
            (1, "CMFB", [(&load, "GA"), (&load, "GB")]),
            (2, "VCASP", [(&pcas_left, "G"), (&pcas_right, "G")]),
        ] {
            for (row, port) in rows {
                let x = router.pad_to_line(row, port, line(gate_channel, index), net)?;
                xs.entry(net).or_default().push(x);
            }
        }
        router.line(line(gate_channel, 0), &xs["VCASN"], "VCASN", Edge::Left, left_edge)?;
        router.line(line(gate_channel, 1), &xs["CMFB"], "CMFB", Edge::Left, left_edge)?;
        router.line(line(gate_channel, 2), &xs["VCASP"], "VCASP", Edge::Right, right_edge)?;

        // VSS strap over the tail's ring, the NMOS rings joined to it in met1
        let side = tail.ring_bottom()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y1 - STRAP, right_edge, side.y1), "VSS")?;
        router.ring_vias(side, "VSS")?;
        for x in spread(tail.diffusion()?, 4) {
            router.drop(x, middle(&tail.pin("S")?), middle(&side), "VSS")?;
        }
        let mut plate = Rect::new(ncas_left.ring()?.x0, tail.ring_top()?.y0, ncas_right.ring()?.x1, pair.ring_bottom()?.y1);
        for row in [&ncas_left, &ncas_right] {
            plate.y1 = plate.y1.min(row.ring_bottom()?.y1);
        }
        router.add(tech::MET1, plate, "VSS")?;

        // VDD strap over the PMOS rings
        let side = load.ring_top()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y0, right_edge, side.y0 + STRAP), "VDD")?;
        for row in [&pcas_left, &load, &pcas_right] {
            router.ring_vias(row.ring_top()?, "VDD")?;
        }
        for x in spread(load.diffusion()?, 3) {
            router.drop(x, middle(&load.pin("S")?), middle(&side), "VDD")?;
        }

        router.finish()
    }
}

/// The NMOS rows in a line along the bottom and the PMOS rows along the
/// top, with a channel of met2 lines between them for the nets that cross
/// from one line to the other or leave the cell. NMID and PMID jog between
/// neighbouring rows, ITAIL1 leaves along its track, and the straps are
/// those of the OTA.
impl Primitive for Bias {
    fn name(&self) -> String {
        "ota_bias".to_string()
    }

    fn ports(&self) -> Vec<Port> {
        ports(&BIAS_PORTS)
    }

    fn build(&self) -> Result<Cell, Error> {
        let nmirror = Rc::new(self.ibias_mirror().cell()?);
        let sink = Rc::new(self.vcasp_sink().cell()?);
        let ndiode = Rc::new(self.vcasn_diode().cell()?);
        let nbottom = Rc::new(self.vcasn_bottom().cell()?);
        let source = Rc::new(self.source().cell()?);
        let pdiode = Rc::new(self.vcasp_diode().cell()?);
        let ptop = Rc::new(self.vcasp_top().cell()?);
        let pmirror = Rc::new(self.vbp_mirror().cell()?);
        let mut router = Router::new(Cell::with_ports(&self.name(), &self.ports())?);

        // NMOS line, bottoms aligned
        let nmos = [
            ("NMIRROR", &nmirror, [("IN", "IBIAS"), ("OUT", "VBP"), ("S", "VSS"), ("B", "VSS")]),
            ("SINK", &sink, [("D", "VCASP"), ("G", "IBIAS"), ("S", "VSS"), ("B", "VSS")]),
            ("NDIODE", &ndiode, [("D", "VCASN"), ("G", "VCASN"), ("S", "NMID"), ("B", "VSS")]),
            ("NBOTTOM", &nbottom, [("D", "NMID"), ("G", "VCASN"), ("S", "VSS"), ("B", "VSS")]),
        ];
        let mut x = 0;
        let mut low = Vec::new();
        for (name, cell, nets) in nmos {
            low.push(router.place(name, cell, Placement::at(Point::new(x, 0)), &nets)?);
            x += extent(cell).width() + GAP;
        }

        // PMOS line, tops aligned
        let channel = low.iter().map(|row| row.bbox().y1).max().unwrap_or(0);
        let pmos = [
            ("SOURCE1", &source, [("D", "ITAIL2"), ("G", "VBP"), ("S", "VDD"), ("B", "VDD")]),
            ("SOURCE2", &source, [("D", "VCASN"), ("G", "VBP"), ("S", "VDD"), ("B", "VDD")]),
            ("PDIODE", &pdiode, [("D", "VCASP"), ("G", "VCASP"), ("S", "PMID"), ("B", "VDD")]),
            ("PTOP", &ptop, [("D", "PMID"), ("G", "VCASP"), ("S", "VDD"), ("B", "VDD")]),
            ("PMIRROR", &pmirror, [("IN", "VBP"), ("OUT", "ITAIL1"), ("S", "VDD"), ("B", "VDD")]),
        ];
        let lines = ["IBIAS", "VBP", "VCASN", "VCASP", "ITAIL2"];
        let top = channel_top(channel, lines.len()) + pmos.iter().map(|(_, cell, _)| extent(cell).height()).max().unwrap_or(0);
        let mut x = 0;
        let mut high = Vec::new();
        for (name, cell, nets) in pmos {
            high.push(router.place(name, cell, Placement::at(Point::new(x, top - extent(cell).height())), &nets)?);
            x += extent(cell).width() + GAP;
        }
        merge_wells(&mut router.cell, &high.iter().collect::<Vec<_>>());
        let (nmirror, sink, ndiode, nbottom) = (&low[0], &low[1], &low[2], &low[3]);
        let (source1, source2, pdiode, ptop, pmirror) = (&high[0], &high[1], &high[2], &high[3], &high[4]);

        // edges
        let all: Vec<Rect> = low.iter().chain(high.iter()).map(|row| row.bbox()).collect();
        let left_edge = all.iter().map(|bbox| bbox.x0).min().unwrap_or(0) - EDGE;
        let right_edge = all.iter().map(|bbox| bbox.x1).max().unwrap_or(0) + EDGE;
        let y = |net: &str| line(channel, lines.iter().position(|line| *line == net).unwrap_or(0));

        // gate pads first, since their places are fixed
        let mut xs: BTreeMap<&str, Vec<Nm>> = BTreeMap::new();
        for (row, net) in [
            (sink, "IBIAS"),
            (ndiode, "VCASN"),
            (nbottom, "VCASN"),
            (source1, "VBP"),
            (source2, "VBP"),
            (pdiode, "VCASP"),
            (ptop, "VCASP"),
        ] {
            let x = router.pad_to_line(row, "G", y(net), net)?;
            xs.entry(net).or_default().push(x);
        }

        // mid nodes between neighbours
        let gap = |a: &Placed, b: &Placed| snap((a.bbox().x1 + b.bbox().x0) / 2);
        router.jog(ndiode.pin("S")?, nbottom.pin("D")?, gap(ndiode, nbottom), "NMID")?;
        router.jog(pdiode.pin("S")?, ptop.pin("D")?, gap(pdiode, ptop), "PMID")?;

        // tracks to the lines
        for (row, port, net) in [
            (nmirror, "IN", "IBIAS"),
            (nmirror, "OUT", "VBP"),
            (sink, "D", "VCASP"),
            (ndiode, "D", "VCASN"),
            (source1, "D", "ITAIL2"),
            (source2, "D", "VCASN"),
            (pdiode, "D", "VCASP"),
            (pmirror, "IN", "VBP"),
        ] {
            let x = router.track_to_line(row, port, y(net), net)?;
            xs.entry(net).or_default().push(x);
        }
        for net in lines {
            router.line(y(net), &xs[net], net, Edge::Left, left_edge)?;
        }
        let itail = pmirror.pin("OUT")?;
        router.extend(itail, right_edge - LANDING / 2, "ITAIL1")?;
        router.pin(tech::M2, Rect::new(right_edge - EDGE, itail.y0, right_edge, itail.y1), "ITAIL1")?;

        // VSS strap over the NMOS rings
        let side = nmirror.ring_bottom()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y1 - STRAP, right_edge, side.y1), "VSS")?;
        for row in &low {
            router.ring_vias(row.ring_bottom()?, "VSS")?;
        }
        for row in [nmirror, sink, nbottom] {
            let track = row.pin("S")?;
            let span = row.diffusion()?;
            let x = router.search(
                span.x0 + LANDING / 2,
                span.x1 - LANDING / 2,
                snap((span.x0 + span.x1) / 2),
                middle(&track),
                middle(&side),
                "VSS",
            )?;
            router.drop(x, middle(&track), middle(&side), "VSS")?;
        }

        // VDD strap over the PMOS rings
        let side = source1.ring_top()?;
        router.pin(tech::M3, Rect::new(left_edge, side.y0, right_edge, side.y0 + STRAP), "VDD")?;
        for row in &high {
            router.ring_vias(row.ring_top()?, "VDD")?;
        }
        for row in [source1, source2, ptop, pmirror] {
            let track = row.pin("S")?;
            let span = row.diffusion()?;
            let x = router.search(
                span.x0 + LANDING / 2,
                span.x1 - LANDING / 2,
                snap((span.x0 + span.x1) / 2),
                middle(&track),
                middle(&side),
                "VDD",
            )?;
            router.drop(x, middle(&track), middle(&side), "VDD")?;
        }

        router.finish()
    }
}
