* differential pairs, input offset from a servo that balances the drain currents
.param vdd=1.8 itail=80u vcm=0.9 vdrain=0.9 servo=1e12

vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* nfet pair, tail to ground
xnpair da_n db_n ga_n gb_n s_n 0 npair_abba
itail_n s_n 0 {itail}
vda_n da_n 0 {vdrain}
vdb_n db_n 0 {vdrain}
ega_n ga_n cm offset_n 0 0.5
egb_n gb_n cm offset_n 0 -0.5

* pfet pair, tail from vdd
xppair da_p db_p ga_p gb_p s_p vdd ppair_abba
itail_p vdd s_p {itail}
vda_p da_p 0 {vdrain}
vdb_p db_p 0 {vdrain}
ega_p ga_p cm offset_p 0 0.5
egb_p gb_p cm offset_p 0 -0.5

* servos
* A rise of GA raises the current into DA of the nfet pair and lowers the
* current out of DA of the pfet pair, so the same sign on i(vda) - i(vdb)
* gives negative feedback in both. The operating point solves the loop
* directly, so no sample can pin a servo at a limit.
bservo_n offset_n 0 v = {servo} * (i(vda_n) - i(vdb_n))
bservo_p offset_p 0 v = {servo} * (i(vda_p) - i(vdb_p))

.control
op

* a pair out of balance, short of its tail or with a gate outside the supply voids the run
let n_a = -i(vda_n)
let n_b = -i(vdb_n)
let p_a = i(vda_p)
let p_b = i(vdb_p)
let unbalanced = max(abs(n_a - n_b) / (n_a + n_b), abs(p_a - p_b) / (p_a + p_b))
let lost = max(abs(n_a + n_b - @itail_n[dc]) / @itail_n[dc], abs(p_a + p_b - @itail_p[dc]) / @itail_p[dc])
let low = min(min(v(ga_n), v(gb_n)), min(v(ga_p), v(gb_p)))
let high = max(max(v(ga_n), v(gb_n)), max(v(ga_p), v(gb_p)))
if unbalanced > 1e-6
  echo "Error: a pair's drain currents differ after the servo"
end
if lost > 1e-3
  echo "Error: a pair does not carry its tail current"
end
if low < 0 or high > v(vdd)
  echo "Error: a servo drove a gate outside the supply"
end

let npair_offset_mv = 1000 * (v(ga_n) - v(gb_n))
let ppair_offset_mv = 1000 * (v(ga_p) - v(gb_p))
print npair_offset_mv
print ppair_offset_mv
.endc
.end
