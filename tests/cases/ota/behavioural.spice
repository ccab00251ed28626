.subckt ota INP INN OUTP OUTN CMFB ITAIL VCASN VCASP VDD VSS gm=3m rout=500k pole=200meg offset_p=0 offset_n=0 supply_gm=1u tail=450u follow=1 stuck=0.9 output_current=0

* offsets in series with the inputs
voffset_p inp_inner INP {offset_p}
voffset_n inn_inner INN {offset_n}

* second pole
ediff diff VSS inp_inner inn_inner 1
rpole diff filtered 1k
cpole filtered VSS {1 / (2 * 3.141592653589793 * pole * 1k)}

* half of gm into each output
gp VSS OUTP filtered VSS {gm / 2}
gn OUTN VSS filtered VSS {gm / 2}
rout_p OUTP common {rout}
rout_n OUTN common {rout}

* The common mode is 1.9 V less CMFB, 0.9 V where CMFB sits at the bias
* stand-in's VBP of 1.0 V. With follow=0 it stays at stuck instead.
bcommon common VSS v = {follow} * (1.9 - v(CMFB)) + (1 - {follow}) * {stuck}
ioutput VSS OUTP {output_current}

* supply into OUTP alone, above 0.16 Hz
csupply VDD supply_ac 1
rsupply supply_ac VSS 1
gsupply VSS OUTP supply_ac VSS {supply_gm}

* tail from the supply, and a diode at ITAIL
itail VDD VSS {tail}
vdiode ITAIL VSS 0.7
.ends ota

.subckt ota_bias IBIAS ITAIL1 ITAIL2 VBP VCASN VCASP VDD VSS
vdiode IBIAS VSS 0.7
isource1 VDD ITAIL1 20u
isource2 VDD ITAIL2 20u
vreference VBP VSS 1.0
vcascode_n VCASN VSS 1.3
vcascode_p VCASP VSS 0.5
.ends ota_bias
