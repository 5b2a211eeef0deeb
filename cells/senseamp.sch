v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-Vt input pair, WL 0.25 um2: still 0.2 V over threshold at a 0.8 V input, ss} -160 -235 0 0 0.3 0.3 {}
T {tail on the delayed SAE} 240 -235 0 0 0.3 0.3 {}
T {low-Vt latch regenerates near mid-rail at 1.35 V, ss} 440 -235 0 0 0.3 0.3 {}
T {outputs and inner nodes precharged high} 240 -95 0 0 0.3 0.3 {}
T {low-Vt NMOS samplers cover the 0.5 to 0.9 V band at 1.35 V, ss, where a standard NMOS stops; a standard PMOS covers the top at a third of the low-Vt gate area} 40 45 0 0 0.3 0.3 {}
T {SAEB also drives the column's dummy sampler and falls before the tail turns on} -160 185 0 0 0.3 0.3 {}
T {own light path to the tail} 240 185 0 0 0.3 0.3 {}
T {4 fF sampling caps keep the tail's kickback from eating the sampled difference} 40 325 0 0 0.3 0.3 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=INP}
C {iopin.sym} -340 -190 0 0 {name=p2 lab=INN}
C {iopin.sym} -340 -160 0 0 {name=p3 lab=SAE}
C {iopin.sym} -340 -130 0 0 {name=p4 lab=SAEB}
C {iopin.sym} -340 -100 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -340 -70 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -340 -40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -340 -10 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -160 0 0 {name=M1 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -190 0 1 {name=l1 lab=X1}
C {lab_pin.sym} -80 -160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -130 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} -120 -160 0 0 {name=l4 lab=SP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -160 0 0 {name=M2 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l5 lab=X2}
C {lab_pin.sym} 120 -160 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 80 -160 0 0 {name=l8 lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 320 -160 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 280 -160 0 0 {name=l12 lab=SAED}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 520 -160 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=X1}
C {lab_pin.sym} 480 -160 0 0 {name=l16 lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -160 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 720 -160 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 680 -160 0 0 {name=l20 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -20 0 0 {name=M6 L=0.35 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -50 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -80 -20 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -80 10 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} -120 -20 0 0 {name=l24 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -20 0 0 {name=M7 L=0.35 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 120 -20 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 120 10 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 80 -20 0 0 {name=l28 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -20 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 -20 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 320 10 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 280 -20 0 0 {name=l32 lab=SAED}
C {sky130_fd_pr/pfet_01v8.sym} 500 -20 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 520 -20 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 520 10 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 480 -20 0 0 {name=l36 lab=SAED}
C {sky130_fd_pr/pfet_01v8.sym} 700 -20 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 720 -20 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 720 10 0 1 {name=l39 lab=X1}
C {lab_pin.sym} 680 -20 0 0 {name=l40 lab=SAED}
C {sky130_fd_pr/pfet_01v8.sym} -100 120 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 90 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -80 120 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -80 150 0 1 {name=l43 lab=X2}
C {lab_pin.sym} -120 120 0 0 {name=l44 lab=SAED}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 120 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l45 lab=INP}
C {lab_pin.sym} 120 120 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 80 120 0 0 {name=l48 lab=SAEB}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l49 lab=INP}
C {lab_pin.sym} 320 120 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 320 150 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 280 120 0 0 {name=l52 lab=SAE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 120 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l53 lab=INN}
C {lab_pin.sym} 520 120 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l55 lab=SN}
C {lab_pin.sym} 480 120 0 0 {name=l56 lab=SAEB}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l57 lab=INN}
C {lab_pin.sym} 720 120 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 720 150 0 1 {name=l59 lab=SN}
C {lab_pin.sym} 680 120 0 0 {name=l60 lab=SAE}
C {sky130_fd_pr/nfet_01v8.sym} -100 260 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 230 0 1 {name=l61 lab=SAEB}
C {lab_pin.sym} -80 260 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} -80 290 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -120 260 0 0 {name=l64 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 120 260 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 120 290 0 1 {name=l67 lab=SAEB}
C {lab_pin.sym} 80 260 0 0 {name=l68 lab=SAE}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l69 lab=SAEI}
C {lab_pin.sym} 320 260 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 320 290 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l72 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 520 260 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 520 290 0 1 {name=l75 lab=SAEI}
C {lab_pin.sym} 480 260 0 0 {name=l76 lab=SAE}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l77 lab=SAED}
C {lab_pin.sym} 720 260 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 720 290 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 680 260 0 0 {name=l80 lab=SAEI}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=M21 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -80 400 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} -80 430 0 1 {name=l83 lab=SAED}
C {lab_pin.sym} -120 400 0 0 {name=l84 lab=SAEI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M22 L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 120 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 80 400 0 0 {name=l88 lab=SP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M23 L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 320 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l92 lab=SN}
