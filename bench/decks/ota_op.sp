* OTA and bias, operating point of every device row at 0.9 V in and out
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias vdd ibias 20u
xota inp inn outp outn cmfb itail vcasn vcasp vdd 0 ota
xbias ibias itail itail2 vbp vcasn vcasp vdd 0 ota_bias

* the second OTA's tail reference
vtail2 itail2 0 0.7

* common mode and differential offset closed by ideal loops
bcm cmfb 0 v = max(0, min({vdd}, v(vbp) + 20 * ((v(outp) + v(outn)) / 2 - 0.9)))
binp inp vcm v = -500 * (v(outp) - v(outn))
vinn inn vcm 0
.nodeset v(outp)=0.9 v(outn)=0.9

.control
op
print v(outp) v(outn) v(cmfb) v(vbp) v(vcasn) v(vcasp) v(xota.tail) v(xota.x1) v(xota.y1) v(itail)
print i(vdd)

* one finger of each row
show m.xota.xpair.xma0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xota.xncasl.xm0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xota.xpcasl.xm0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xota.xload.xma0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xota.xtail.xmout0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xota.xtail.xmref0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xnmirror.xmref0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xnmirror.xmout0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xsink.xm0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xndiode.xm0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xnbottom.xm0.msky130_fd_pr__nfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xsource1.xm0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xsource2.xm0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xpdiode.xm0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xptop.xm0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xpmirror.xmref0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
show m.xbias.xpmirror.xmout0.msky130_fd_pr__pfet_01v8 : id gm gmbs gds vds vdsat cgs cgd cgg
.endc
.end
