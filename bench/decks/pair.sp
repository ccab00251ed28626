* differential pairs, input offset as the gate voltage at which the drain currents cross
.param vdd=1.8 itail=80u vcm=0.9 vdrain=0.9

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0

* nfet pair, tail to ground
xnpair da_n db_n ga_n gb_n s_n 0 npair_abba
itail_n s_n 0 {itail}
vda_n da_n 0 {vdrain}
vdb_n db_n 0 {vdrain}
ega_n ga_n cm diff 0 0.5
egb_n gb_n cm diff 0 -0.5

* pfet pair, tail from vdd
xppair da_p db_p ga_p gb_p s_p vdd ppair_abba
itail_p vdd s_p {itail}
vda_p da_p 0 {vdrain}
vdb_p db_p 0 {vdrain}
ega_p ga_p cm diff 0 0.5
egb_p gb_p cm diff 0 -0.5

.control
* A sample whose currents do not cross within 0.2 V fails its measures
* and voids the run.
dc vdiff -0.2 0.2 1m

* GA less GB where the drain currents cross, and the tail there
meas dc npair_crossing_v when i(vda_n)=i(vdb_n)
meas dc ppair_crossing_v when i(vda_p)=i(vdb_p)
meas dc npair_drain_a find i(vda_n) when i(vda_n)=i(vdb_n)
meas dc ppair_drain_a find i(vda_p) when i(vda_p)=i(vdb_p)

* a pair short of its tail voids the run
let lost = max(abs(2 * npair_drain_a + @itail_n[dc]) / @itail_n[dc], abs(2 * ppair_drain_a - @itail_p[dc]) / @itail_p[dc])
if lost > 1e-3
  echo "Error: a pair does not carry its tail current"
end

let npair_offset_mv = 1000 * npair_crossing_v
let ppair_offset_mv = 1000 * ppair_crossing_v
print npair_offset_mv
print ppair_offset_mv
.endc
.end
