v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -120 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -90 0 1 {name=l3 lab=n1}
C {lab_pin.sym} -220 -120 0 0 {name=l4 lab=A}
T {2x stack, pulls up like one 0.84 device} -160 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=Y}
C {lab_pin.sym} -20 -120 0 0 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 220 -120 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 180 -120 0 0 {name=l12 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 420 -120 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 -120 0 0 {name=l16 lab=B}
T {pulls row_en and rden down at the trip} 440 -80 0 0 0.25 0.25 {}
