.subckt decoder RA0 RA1 RA2 RA3 ACT RD WR LV SAE TRIP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RRWL REPEN VDD VSS

* ADDRESS BUFFERS
xab0 RA0 ra0_b VDD VSS dec_inv
xat0 ra0_b ra0_t VDD VSS dec_inv
xab1 RA1 ra1_b VDD VSS dec_inv
xat1 ra1_b ra1_t VDD VSS dec_inv
xab2 RA2 ra2_b VDD VSS dec_inv
xat2 ra2_b ra2_t VDD VSS dec_inv
xab3 RA3 ra3_b VDD VSS dec_inv
xat3 ra3_b ra3_t VDD VSS dec_inv

* PREDECODE ENABLE
* The routed control may raise act ahead of ra, rd and wr, so row_en opens only after act has
* run down the lag line. The lag covers act's lead at the control's slowest library with half
* again to spare, and rden's late rise after a write as well. act falling closes row_en without
* the lag, because the replica precharges on act and reopens the row gates through the trip.
* The row predecoders close at sae too, behind the read rows, which close at the trip.
* The replica predecoders hang on the same row_en, so the replica row opens and closes with the
* read row; RBLREP stays low after its word line falls, because it precharges on act alone.
xen1 ACT act1 VDD VSS dec_inv
xen2 act1 act2 VDD VSS dec_inv
xsaeb SAE sae_b VDD VSS dec_inv
xen3 act2 lag_b VDD VSS dec_inv
Xlagc0 VSS lag_b VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gate load
xen4 lag_b lag1 VDD VSS dec_inv
Xlagc1 VSS lag1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gate load
xen5 lag1 lag2_b VDD VSS dec_inv
Xlagc2 VSS lag2_b VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gate load
xen6 lag2_b lag VDD VSS dec_inv
Xlagc3 VSS lag VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gate load
xen7 act2 lag sae_b row_en_b VDD VSS dec_nand3
xen8 row_en_b row_en VDD VSS dec_pinv
Crow_en row_en VSS 6f  $ wire to the ten predecode gates

* PREDECODER PA (RA1 RA0)
xnpa0 ra1_b ra0_b row_en pa0_b VDD VSS dec_nand3
xipa0 pa0_b pa0 VDD VSS dec_pinv
Cpa0 pa0 VSS 8f  $ wire across the 16 rows
xnpa1 ra1_b ra0_t row_en pa1_b VDD VSS dec_nand3
xipa1 pa1_b pa1 VDD VSS dec_pinv
Cpa1 pa1 VSS 8f  $ wire across the 16 rows
xnpa2 ra1_t ra0_b row_en pa2_b VDD VSS dec_nand3
xipa2 pa2_b pa2 VDD VSS dec_pinv
Cpa2 pa2 VSS 8f  $ wire across the 16 rows
xnpa3 ra1_t ra0_t row_en pa3_b VDD VSS dec_nand3
xipa3 pa3_b pa3 VDD VSS dec_pinv
Cpa3 pa3 VSS 8f  $ wire across the 16 rows

* PREDECODER PB (RA3 RA2)
xnpb0 ra3_b ra2_b row_en pb0_b VDD VSS dec_nand3
xipb0 pb0_b pb0 VDD VSS dec_pinv
Cpb0 pb0 VSS 8f  $ wire across the 16 rows
xnpb1 ra3_b ra2_t row_en pb1_b VDD VSS dec_nand3
xipb1 pb1_b pb1 VDD VSS dec_pinv
Cpb1 pb1 VSS 8f  $ wire across the 16 rows
xnpb2 ra3_t ra2_b row_en pb2_b VDD VSS dec_nand3
xipb2 pb2_b pb2 VDD VSS dec_pinv
Cpb2 pb2 VSS 8f  $ wire across the 16 rows
xnpb3 ra3_t ra2_t row_en pb3_b VDD VSS dec_nand3
xipb3 pb3_b pb3 VDD VSS dec_pinv
Cpb3 pb3 VSS 8f  $ wire across the 16 rows

* READ ENABLE
* The read rows close at the replica trip, ahead of sae, so the read bitlines stop falling soon
* after the amps sample. On a read after a write or reset rd may reach the decoder after act,
* so four NOR2s in parallel behind a wide inverter bring rden up well before row_en.
xrdb RD rd_b VDD VSS dec_pinv
xrden0 rd_b TRIP rden VDD VSS dec_nor2
xrden1 rd_b TRIP rden VDD VSS dec_nor2
xrden2 rd_b TRIP rden VDD VSS dec_nor2
xrden3 rd_b TRIP rden VDD VSS dec_nor2
Crden rden VSS 9f  $ wire along the 16 read row gates

* READ WORD LINES
xnr0 pa0 pb0 rden rwl0_b VDD VSS dec_nand3
xdr0 rwl0_b RWL0 VDD VSS dec_wldrv
xnr1 pa1 pb0 rden rwl1_b VDD VSS dec_nand3
xdr1 rwl1_b RWL1 VDD VSS dec_wldrv
xnr2 pa2 pb0 rden rwl2_b VDD VSS dec_nand3
xdr2 rwl2_b RWL2 VDD VSS dec_wldrv
xnr3 pa3 pb0 rden rwl3_b VDD VSS dec_nand3
xdr3 rwl3_b RWL3 VDD VSS dec_wldrv
xnr4 pa0 pb1 rden rwl4_b VDD VSS dec_nand3
xdr4 rwl4_b RWL4 VDD VSS dec_wldrv
xnr5 pa1 pb1 rden rwl5_b VDD VSS dec_nand3
xdr5 rwl5_b RWL5 VDD VSS dec_wldrv
xnr6 pa2 pb1 rden rwl6_b VDD VSS dec_nand3
xdr6 rwl6_b RWL6 VDD VSS dec_wldrv
xnr7 pa3 pb1 rden rwl7_b VDD VSS dec_nand3
xdr7 rwl7_b RWL7 VDD VSS dec_wldrv
xnr8 pa0 pb2 rden rwl8_b VDD VSS dec_nand3
xdr8 rwl8_b RWL8 VDD VSS dec_wldrv
xnr9 pa1 pb2 rden rwl9_b VDD VSS dec_nand3
xdr9 rwl9_b RWL9 VDD VSS dec_wldrv
xnr10 pa2 pb2 rden rwl10_b VDD VSS dec_nand3
xdr10 rwl10_b RWL10 VDD VSS dec_wldrv
xnr11 pa3 pb2 rden rwl11_b VDD VSS dec_nand3
xdr11 rwl11_b RWL11 VDD VSS dec_wldrv
xnr12 pa0 pb3 rden rwl12_b VDD VSS dec_nand3
xdr12 rwl12_b RWL12 VDD VSS dec_wldrv
xnr13 pa1 pb3 rden rwl13_b VDD VSS dec_nand3
xdr13 rwl13_b RWL13 VDD VSS dec_wldrv
xnr14 pa2 pb3 rden rwl14_b VDD VSS dec_nand3
xdr14 rwl14_b RWL14 VDD VSS dec_wldrv
xnr15 pa3 pb3 rden rwl15_b VDD VSS dec_nand3
xdr15 rwl15_b RWL15 VDD VSS dec_wldrv

* WRITE WORD LINES
xnw0 pa0 pb0 WR wwl0_b VDD VSS dec_nand3
xdw0 wwl0_b WWL0 VDD VSS dec_wldrv
xnw1 pa1 pb0 WR wwl1_b VDD VSS dec_nand3
xdw1 wwl1_b WWL1 VDD VSS dec_wldrv
xnw2 pa2 pb0 WR wwl2_b VDD VSS dec_nand3
xdw2 wwl2_b WWL2 VDD VSS dec_wldrv
xnw3 pa3 pb0 WR wwl3_b VDD VSS dec_nand3
xdw3 wwl3_b WWL3 VDD VSS dec_wldrv
xnw4 pa0 pb1 WR wwl4_b VDD VSS dec_nand3
xdw4 wwl4_b WWL4 VDD VSS dec_wldrv
xnw5 pa1 pb1 WR wwl5_b VDD VSS dec_nand3
xdw5 wwl5_b WWL5 VDD VSS dec_wldrv
xnw6 pa2 pb1 WR wwl6_b VDD VSS dec_nand3
xdw6 wwl6_b WWL6 VDD VSS dec_wldrv
xnw7 pa3 pb1 WR wwl7_b VDD VSS dec_nand3
xdw7 wwl7_b WWL7 VDD VSS dec_wldrv
xnw8 pa0 pb2 WR wwl8_b VDD VSS dec_nand3
xdw8 wwl8_b WWL8 VDD VSS dec_wldrv
xnw9 pa1 pb2 WR wwl9_b VDD VSS dec_nand3
xdw9 wwl9_b WWL9 VDD VSS dec_wldrv
xnw10 pa2 pb2 WR wwl10_b VDD VSS dec_nand3
xdw10 wwl10_b WWL10 VDD VSS dec_wldrv
xnw11 pa3 pb2 WR wwl11_b VDD VSS dec_nand3
xdw11 wwl11_b WWL11 VDD VSS dec_wldrv
xnw12 pa0 pb3 WR wwl12_b VDD VSS dec_nand3
xdw12 wwl12_b WWL12 VDD VSS dec_wldrv
xnw13 pa1 pb3 WR wwl13_b VDD VSS dec_nand3
xdw13 wwl13_b WWL13 VDD VSS dec_wldrv
xnw14 pa2 pb3 WR wwl14_b VDD VSS dec_nand3
xdw14 wwl14_b WWL14 VDD VSS dec_wldrv
xnw15 pa3 pb3 WR wwl15_b VDD VSS dec_nand3
xdw15 wwl15_b WWL15 VDD VSS dec_wldrv

* REPLICA ROW
* A copy of the read row path, gate for gate and load for load: two predecoders on row_en, each
* with the seven other row gates of a predecoded line as dummies, a row gate on both predecoded
* lines and a word-line driver. Its row gate closes at the trip as the read rows do. It fires in
* writes too, so every access ends through done. REPEN turns on the read drivers of the eight
* replica cells that conduct in fast mode only.
xnrpa VDD VDD row_en rpa_b VDD VSS dec_nand3
xirpa rpa_b rpa VDD VSS dec_pinv
Crpa rpa VSS 8f  $ wire across the 16 rows
xnrpb VDD VDD row_en rpb_b VDD VSS dec_nand3
xirpb rpb_b rpb VDD VSS dec_pinv
Crpb rpb VSS 8f  $ wire across the 16 rows
xrepa0 VSS TRIP repa VDD VSS dec_nor2
xrepa1 VSS TRIP repa VDD VSS dec_nor2
xrepa2 VSS TRIP repa VDD VSS dec_nor2
xrepa3 VSS TRIP repa VDD VSS dec_nor2
xnra rpa rpb repa rrwl_b VDD VSS dec_nand3
xdra rrwl_b RRWL VDD VSS dec_wldrv
xlvb LV REPEN VDD VSS dec_inv

* REPLICA PREDECODE LOADS
xlpa0 rpa VSS VSS lpa0 VDD VSS dec_nand3
xlpa1 rpa VSS VSS lpa1 VDD VSS dec_nand3
xlpa2 rpa VSS VSS lpa2 VDD VSS dec_nand3
xlpa3 rpa VSS VSS lpa3 VDD VSS dec_nand3
xlpa4 rpa VSS VSS lpa4 VDD VSS dec_nand3
xlpa5 rpa VSS VSS lpa5 VDD VSS dec_nand3
xlpa6 rpa VSS VSS lpa6 VDD VSS dec_nand3
xlpb0 VSS rpb VSS lpb0 VDD VSS dec_nand3
xlpb1 VSS rpb VSS lpb1 VDD VSS dec_nand3
xlpb2 VSS rpb VSS lpb2 VDD VSS dec_nand3
xlpb3 VSS rpb VSS lpb3 VDD VSS dec_nand3
xlpb4 VSS rpb VSS lpb4 VDD VSS dec_nand3
xlpb5 VSS rpb VSS lpb5 VDD VSS dec_nand3
xlpb6 VSS rpb VSS lpb6 VDD VSS dec_nand3

* REPLICA WORD-LINE LOAD
* A read word line carries eighteen read-stack access gates, sixteen bit cells' and two in the
* reference cell, and their load depends on the word: a conducting cell's gate loads it more.
* RRWL carries its ten replica cells and one gate whose channel is held at VSS, which sits
* between the all-0 and all-1 words. In low-voltage mode eight of the replica cells have their
* drivers off and their access gates lose most of their channel, so six more gates take their
* channel from REPEN and load RRWL in that mode only.
Xg0 VSS RRWL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm0 REPEN RRWL REPEN VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm1 REPEN RRWL REPEN VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm2 REPEN RRWL REPEN VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm3 REPEN RRWL REPEN VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm4 REPEN RRWL REPEN VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm5 REPEN RRWL REPEN VSS sky130_fd_pr__nfet_01v8_lvt L=0.45 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Crrwl RRWL VSS 9f  $ a read word line's wiring, less that of the ten replica cells
.ends decoder
