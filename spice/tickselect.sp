.subckt tickselect CLK RST_N CE WE MODE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDA VDDL VSS

* CONTROL
xctrl CLK RST_N CE WE MODE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ done act rd wr lv ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ VDDL VSS ctrl

* ROW DECODER
xdec ra0 ra1 ra2 ra3 act rd wr lv sae trip
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl repen VDD VSS decoder

* ARRAY
xcore rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl repen
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblref rblrep VDDA VSS core

* COLUMNS
xcol0 rbl0 rblref wbl0 wblb0 wd0 wr sae pcg Q0 VDD VDDA VSS column
xcol1 rbl1 rblref wbl1 wblb1 wd1 wr sae pcg Q1 VDD VDDA VSS column
xcol2 rbl2 rblref wbl2 wblb2 wd2 wr sae pcg Q2 VDD VDDA VSS column
xcol3 rbl3 rblref wbl3 wblb3 wd3 wr sae pcg Q3 VDD VDDA VSS column
xcol4 rbl4 rblref wbl4 wblb4 wd4 wr sae pcg Q4 VDD VDDA VSS column
xcol5 rbl5 rblref wbl5 wblb5 wd5 wr sae pcg Q5 VDD VDDA VSS column
xcol6 rbl6 rblref wbl6 wblb6 wd6 wr sae pcg Q6 VDD VDDA VSS column
xcol7 rbl7 rblref wbl7 wblb7 wd7 wr sae pcg Q7 VDD VDDA VSS column
xcol8 rbl8 rblref wbl8 wblb8 wd8 wr sae pcg Q8 VDD VDDA VSS column
xcol9 rbl9 rblref wbl9 wblb9 wd9 wr sae pcg Q9 VDD VDDA VSS column
xcol10 rbl10 rblref wbl10 wblb10 wd10 wr sae pcg Q10 VDD VDDA VSS column
xcol11 rbl11 rblref wbl11 wblb11 wd11 wr sae pcg Q11 VDD VDDA VSS column
xcol12 rbl12 rblref wbl12 wblb12 wd12 wr sae pcg Q12 VDD VDDA VSS column
xcol13 rbl13 rblref wbl13 wblb13 wd13 wr sae pcg Q13 VDD VDDA VSS column
xcol14 rbl14 rblref wbl14 wblb14 wd14 wr sae pcg Q14 VDD VDDA VSS column
xcol15 rbl15 rblref wbl15 wblb15 wd15 wr sae pcg Q15 VDD VDDA VSS column

* SELF-TIMING
xtim rblrep rblref act rd sae done pcg trip VDD VDDA VSS timing
.ends tickselect
