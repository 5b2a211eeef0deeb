v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell read stack; with RDRV high it discharges like a stored 0} 380 -300 0 0 0.3 0.3 {}
T {core kept for the array pitch and held} -260 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=RRWL}
C {iopin.sym} -340 -190 0 0 {name=p2 lab=RDRV}
C {iopin.sym} -340 -160 0 0 {name=p3 lab=RBLREP}
C {iopin.sym} -340 -130 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -340 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -160 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -190 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -80 -160 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} -80 -130 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -120 -160 0 0 {name=l4 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=M2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -80 -40 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -80 -10 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -120 -40 0 0 {name=l8 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 120 -160 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 120 -130 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 80 -160 0 0 {name=l12 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 120 -40 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 80 -40 0 0 {name=l16 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=M5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 50 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -180 80 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -180 110 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -220 80 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 220 80 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 180 80 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -160 0 0 {name=M7 L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -190 0 1 {name=l25 lab=RBLREP}
C {lab_pin.sym} 460 -160 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 460 -130 0 1 {name=l27 lab=RX}
C {lab_pin.sym} 420 -160 0 0 {name=l28 lab=RRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=M8 L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -70 0 1 {name=l29 lab=RX}
C {lab_pin.sym} 460 -40 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 460 -10 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -40 0 0 {name=l32 lab=RDRV}
