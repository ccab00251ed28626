* ota in the first integrator's integrating phase, loop gain by double injection
.param vdd=1.8 vcm=0.9 ibias=20u vtail2=0.7
.param cint=158f cin=316f cwire=60f cload=1.3p
.param cm_gain=20 servo_gain=1000 servo_r=1e12

vdd vdd 0 dc {vdd} ac 0
vcm vcm 0 {vcm}

* bias, with the second OTA's tail diode as a fixed source
ibias vdd ibias {ibias}
xbias ibias itail itail2 vbp vcasn vcasp vdd 0 ota_bias
vtail2 itail2 0 {vtail2}

* the OTA, whose supply current is its tail
vsupply vdd ota_vdd 0
xota inp inn ota_outp ota_outn cmfb itail vcasn vcasp ota_vdd 0 ota

* Each output reaches its load through a series source for the voltage run,
* a node for the current run and a zero-volt source that reads the load's
* current.
vinject_p ota_outp inject_p dc 0 ac 0
vinject_n ota_outn inject_n dc 0 ac 0
iinject_p 0 inject_p dc 0 ac 0
iinject_n 0 inject_n dc 0 ac 0
vload_p inject_p outp 0
vload_n inject_n outn 0

* integrating capacitors, inputs and wiring, output load
cint_p outp inn {cint}
cint_n outn inp {cint}
cin_p inp vcm {cin}
cin_n inn vcm {cin}
cwire_p inp vcm {cwire}
cwire_n inn vcm {cwire}
cload_p outp 0 {cload}
cload_n outn 0 {cload}

* common-mode loop
bcmfb cmfb 0 v = max(0, min(v(vdd), v(vbp) + {cm_gain} * ((v(outp) + v(outn)) / 2 - {vcm})))

* The servo has no filter of its own. Its resistor into the summing node's
* capacitance, at least 534 fF, is its pole, below 0.3 Hz. A second pole
* would turn its path against the capacitive feedback and could take |T|
* through 1 at a few hertz.
eservo_p servo_p vcm outp outn {-servo_gain / 2}
eservo_n servo_n vcm outp outn {servo_gain / 2}
rservo_p servo_p inp {servo_r}
rservo_n servo_n inn {servo_r}

* Start from the balanced point. The summing nodes have only the servo's
* resistors at DC, and without the node set ngspice's dynamic gmin stepping
* fails, and its warning voids the run.
.nodeset v(outp)=0.9 v(outn)=0.9 v(ota_outp)=0.9 v(ota_outn)=0.9 v(inp)=0.9 v(inn)=0.9

* KLU takes a third of the default solver's time on the extracted netlist,
* whose wiring holds about 9,000 resistors.
.options klu

.control
op

* An OTA that is off, or a servo that cannot hold it, ends the run. The
* tail's floor is a tenth of 26 times 20 uA, because a shrunk input pair
* starves the tail to about a fifth and must still give its figures.
let tail_a = i(vsupply)
let output_v = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
let apart_v = abs(v(outp) - v(outn))
echo "tail $&tail_a A, outputs up to $&output_v V from VCM and $&apart_v V apart"
let faults = 0
if output_v > 0.3
  echo "Error: an output sits more than 0.3 V from VCM"
  let faults = faults + 1
end
if tail_a < 0.052m or tail_a > 0.78m
  echo "Error: the OTA's tail current is outside 0.052 mA to 0.78 mA"
  let faults = faults + 1
end
if apart_v > 1m
  echo "Error: the servo leaves the outputs more than 1 mV apart"
  let faults = faults + 1
end
if faults > 0
  quit 1
end

* OUTP - OUTN = A (INP - INN + offset), and the servo holds OUTP - OUTN near 0
let offset_mv = -1000 * (v(inp) - v(inn))
print offset_mv

set wr_singlescale
set wr_vecnames
set numdgt=15

* voltage run
alter @vinject_p[acmag] = 0.5
alter @vinject_n[acmag] = 0.5
alter @vinject_n[acphase] = 180
ac dec 20 1 1g
wrdata ota_voltage.data v(ota_outp) v(ota_outn) v(outp) v(outn) v(inp) v(inn) i(vinject_p) i(vinject_n) i(vload_p) i(vload_n) v(vdd)
alter @vinject_p[acmag] = 0
alter @vinject_n[acmag] = 0

* current run
alter @iinject_p[acmag] = 0.5
alter @iinject_n[acmag] = 0.5
alter @iinject_n[acphase] = 180
ac dec 20 1 1g
wrdata ota_current.data v(ota_outp) v(ota_outn) v(outp) v(outn) v(inp) v(inn) i(vinject_p) i(vinject_n) i(vload_p) i(vload_n) v(vdd)
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0

* supply run
alter @vdd[acmag] = 1
ac dec 20 1 1g
wrdata ota_supply.data v(ota_outp) v(ota_outn) v(outp) v(outn) v(inp) v(inn) i(vinject_p) i(vinject_n) i(vload_p) i(vload_n) v(vdd)
.endc
.end
