* 1:4 mirrors, ratio error at a held output voltage
.param vdd=1.8 iref=20u vout=0.9

vdd vdd 0 {vdd}

* nfet mirror, reference from vdd
iref_n vdd in_n {iref}
vin_n in_n ref_n 0
xnmirror ref_n out_n 0 0 nmirror_1to4
vout_n out_n 0 {vout}

* pfet mirror, reference to ground
xpmirror ref_p out_p vdd vdd pmirror_1to4
vin_p ref_p in_p 0
iref_p in_p 0 {iref}
vout_p out_p 0 {vout}

.control
op

* a reference that does not take its current within the supply voids the run
if v(ref_n) < 0 or v(ref_n) > v(vdd) or v(ref_p) < 0 or v(ref_p) > v(vdd)
  echo "Error: a mirror's reference is outside the supply"
end

* out current over four times the in current, less one
let nmirror_error_pct = 100 * (-i(vout_n) / (4 * i(vin_n)) - 1)
let pmirror_error_pct = 100 * (i(vout_p) / (4 * i(vin_p)) - 1)
print nmirror_error_pct
print pmirror_error_pct
.endc
.end
