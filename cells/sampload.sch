v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {samplers 15x the amp's} -160 -235 0 0 0.3 0.3 {}
T {15 input gates at the amp's rest bias, drain high and source floating} 240 -235 0 0 0.3 0.3 {}
T {15 half tails, off} 440 -235 0 0 0.3 0.3 {}
T {15 sampling caps} 640 -235 0 0 0.3 0.3 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=RBL}
C {iopin.sym} -340 -190 0 0 {name=p2 lab=SAE}
C {iopin.sym} -340 -160 0 0 {name=p3 lab=SAEB}
C {iopin.sym} -340 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -160 0 0 {name=M1 L=0.15 W=6.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -190 0 1 {name=l1 lab=RBL}
C {lab_pin.sym} -80 -160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -130 0 1 {name=l3 lab=SD}
C {lab_pin.sym} -120 -160 0 0 {name=l4 lab=SAEB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=M2 L=0.15 W=6.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l5 lab=RBL}
C {lab_pin.sym} 120 -160 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=SD}
C {lab_pin.sym} 80 -160 0 0 {name=l8 lab=SAE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=M3 L=0.3 W=12.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -160 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=ST}
C {lab_pin.sym} 280 -160 0 0 {name=l12 lab=SD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M4 L=0.15 W=11.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l13 lab=ST}
C {lab_pin.sym} 520 -160 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 480 -160 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -160 0 0 {name=M5 L=0.5 W=15.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 720 -160 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 680 -160 0 0 {name=l20 lab=SD}
