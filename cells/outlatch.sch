v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {equal buffers give the amp the same load whatever bit is held} -160 -235 0 0 0.3 0.3 {}
T {high threshold catches a falling output early} 40 -235 0 0 0.3 0.3 {}
T {NOR latch, holds while both amp outputs are high} 640 -235 0 0 0.3 0.3 {}
T {Q driver for 10 fF} 240 45 0 0 0.3 0.3 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -340 -190 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -340 -160 0 0 {name=p3 lab=Q}
C {iopin.sym} -340 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -160 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -190 0 1 {name=l1 lab=SET}
C {lab_pin.sym} -80 -160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -120 -160 0 0 {name=l4 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=SET}
C {lab_pin.sym} 80 -160 0 0 {name=l8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l9 lab=RST}
C {lab_pin.sym} 320 -160 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 280 -160 0 0 {name=l12 lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 520 -160 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=RST}
C {lab_pin.sym} 480 -160 0 0 {name=l16 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l17 lab=QI}
C {lab_pin.sym} 720 -160 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 680 -160 0 0 {name=l20 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} -100 -20 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -50 0 1 {name=l21 lab=QI}
C {lab_pin.sym} -80 -20 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -80 10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -120 -20 0 0 {name=l24 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 120 -20 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 120 10 0 1 {name=l27 lab=NA}
C {lab_pin.sym} 80 -20 0 0 {name=l28 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -20 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l29 lab=NA}
C {lab_pin.sym} 320 -20 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 320 10 0 1 {name=l31 lab=QI}
C {lab_pin.sym} 280 -20 0 0 {name=l32 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l33 lab=QB}
C {lab_pin.sym} 520 -20 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 520 10 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 480 -20 0 0 {name=l36 lab=SET}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 720 -20 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 720 10 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 680 -20 0 0 {name=l40 lab=QI}
C {sky130_fd_pr/pfet_01v8.sym} -100 120 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 90 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -80 120 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -80 150 0 1 {name=l43 lab=NB}
C {lab_pin.sym} -120 120 0 0 {name=l44 lab=QI}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 120 120 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 120 150 0 1 {name=l47 lab=QB}
C {lab_pin.sym} 80 120 0 0 {name=l48 lab=SET}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l49 lab=Q}
C {lab_pin.sym} 320 120 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l52 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 520 120 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 520 150 0 1 {name=l55 lab=Q}
C {lab_pin.sym} 480 120 0 0 {name=l56 lab=QB}
