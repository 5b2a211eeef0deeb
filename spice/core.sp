.subckt core
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RRWL REPEN
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RBLREF RBLREP VDDA VSS

* ROW 0
xc0_0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc0_1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc0_2 WWL0 RWL0 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc0_3 WWL0 RWL0 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc0_4 WWL0 RWL0 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc0_5 WWL0 RWL0 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc0_6 WWL0 RWL0 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc0_7 WWL0 RWL0 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc0_8 WWL0 RWL0 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc0_9 WWL0 RWL0 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc0_10 WWL0 RWL0 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc0_11 WWL0 RWL0 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc0_12 WWL0 RWL0 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc0_13 WWL0 RWL0 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc0_14 WWL0 RWL0 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc0_15 WWL0 RWL0 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref0 RWL0 RBLREF VDDA VSS refcell
xrep0 RRWL VDDA RBLREP VDDA VSS replcell

* ROW 1
xc1_0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc1_1 WWL1 RWL1 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc1_2 WWL1 RWL1 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc1_3 WWL1 RWL1 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc1_4 WWL1 RWL1 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc1_5 WWL1 RWL1 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc1_6 WWL1 RWL1 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc1_7 WWL1 RWL1 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc1_8 WWL1 RWL1 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc1_9 WWL1 RWL1 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc1_10 WWL1 RWL1 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc1_11 WWL1 RWL1 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc1_12 WWL1 RWL1 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc1_13 WWL1 RWL1 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc1_14 WWL1 RWL1 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc1_15 WWL1 RWL1 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref1 RWL1 RBLREF VDDA VSS refcell
xrep1 RRWL VDDA RBLREP VDDA VSS replcell

* ROW 2
xc2_0 WWL2 RWL2 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc2_1 WWL2 RWL2 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc2_2 WWL2 RWL2 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc2_3 WWL2 RWL2 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc2_4 WWL2 RWL2 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc2_5 WWL2 RWL2 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc2_6 WWL2 RWL2 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc2_7 WWL2 RWL2 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc2_8 WWL2 RWL2 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc2_9 WWL2 RWL2 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc2_10 WWL2 RWL2 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc2_11 WWL2 RWL2 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc2_12 WWL2 RWL2 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc2_13 WWL2 RWL2 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc2_14 WWL2 RWL2 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc2_15 WWL2 RWL2 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref2 RWL2 RBLREF VDDA VSS refcell
xrep2 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 3
xc3_0 WWL3 RWL3 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc3_1 WWL3 RWL3 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc3_2 WWL3 RWL3 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc3_3 WWL3 RWL3 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc3_4 WWL3 RWL3 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc3_5 WWL3 RWL3 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc3_6 WWL3 RWL3 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc3_7 WWL3 RWL3 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc3_8 WWL3 RWL3 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc3_9 WWL3 RWL3 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc3_10 WWL3 RWL3 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc3_11 WWL3 RWL3 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc3_12 WWL3 RWL3 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc3_13 WWL3 RWL3 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc3_14 WWL3 RWL3 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc3_15 WWL3 RWL3 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref3 RWL3 RBLREF VDDA VSS refcell
xrep3 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 4
xc4_0 WWL4 RWL4 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc4_1 WWL4 RWL4 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc4_2 WWL4 RWL4 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc4_3 WWL4 RWL4 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc4_4 WWL4 RWL4 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc4_5 WWL4 RWL4 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc4_6 WWL4 RWL4 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc4_7 WWL4 RWL4 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc4_8 WWL4 RWL4 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc4_9 WWL4 RWL4 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc4_10 WWL4 RWL4 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc4_11 WWL4 RWL4 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc4_12 WWL4 RWL4 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc4_13 WWL4 RWL4 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc4_14 WWL4 RWL4 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc4_15 WWL4 RWL4 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref4 RWL4 RBLREF VDDA VSS refcell
xrep4 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 5
xc5_0 WWL5 RWL5 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc5_1 WWL5 RWL5 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc5_2 WWL5 RWL5 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc5_3 WWL5 RWL5 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc5_4 WWL5 RWL5 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc5_5 WWL5 RWL5 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc5_6 WWL5 RWL5 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc5_7 WWL5 RWL5 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc5_8 WWL5 RWL5 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc5_9 WWL5 RWL5 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc5_10 WWL5 RWL5 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc5_11 WWL5 RWL5 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc5_12 WWL5 RWL5 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc5_13 WWL5 RWL5 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc5_14 WWL5 RWL5 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc5_15 WWL5 RWL5 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref5 RWL5 RBLREF VDDA VSS refcell
xrep5 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 6
xc6_0 WWL6 RWL6 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc6_1 WWL6 RWL6 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc6_2 WWL6 RWL6 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc6_3 WWL6 RWL6 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc6_4 WWL6 RWL6 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc6_5 WWL6 RWL6 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc6_6 WWL6 RWL6 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc6_7 WWL6 RWL6 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc6_8 WWL6 RWL6 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc6_9 WWL6 RWL6 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc6_10 WWL6 RWL6 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc6_11 WWL6 RWL6 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc6_12 WWL6 RWL6 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc6_13 WWL6 RWL6 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc6_14 WWL6 RWL6 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc6_15 WWL6 RWL6 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref6 RWL6 RBLREF VDDA VSS refcell
xrep6 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 7
xc7_0 WWL7 RWL7 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc7_1 WWL7 RWL7 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc7_2 WWL7 RWL7 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc7_3 WWL7 RWL7 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc7_4 WWL7 RWL7 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc7_5 WWL7 RWL7 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc7_6 WWL7 RWL7 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc7_7 WWL7 RWL7 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc7_8 WWL7 RWL7 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc7_9 WWL7 RWL7 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc7_10 WWL7 RWL7 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc7_11 WWL7 RWL7 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc7_12 WWL7 RWL7 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc7_13 WWL7 RWL7 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc7_14 WWL7 RWL7 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc7_15 WWL7 RWL7 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref7 RWL7 RBLREF VDDA VSS refcell
xrep7 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 8
xc8_0 WWL8 RWL8 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc8_1 WWL8 RWL8 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc8_2 WWL8 RWL8 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc8_3 WWL8 RWL8 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc8_4 WWL8 RWL8 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc8_5 WWL8 RWL8 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc8_6 WWL8 RWL8 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc8_7 WWL8 RWL8 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc8_8 WWL8 RWL8 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc8_9 WWL8 RWL8 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc8_10 WWL8 RWL8 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc8_11 WWL8 RWL8 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc8_12 WWL8 RWL8 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc8_13 WWL8 RWL8 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc8_14 WWL8 RWL8 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc8_15 WWL8 RWL8 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref8 RWL8 RBLREF VDDA VSS refcell
xrep8 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 9
xc9_0 WWL9 RWL9 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc9_1 WWL9 RWL9 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc9_2 WWL9 RWL9 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc9_3 WWL9 RWL9 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc9_4 WWL9 RWL9 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc9_5 WWL9 RWL9 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc9_6 WWL9 RWL9 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc9_7 WWL9 RWL9 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc9_8 WWL9 RWL9 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc9_9 WWL9 RWL9 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc9_10 WWL9 RWL9 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc9_11 WWL9 RWL9 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc9_12 WWL9 RWL9 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc9_13 WWL9 RWL9 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc9_14 WWL9 RWL9 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc9_15 WWL9 RWL9 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref9 RWL9 RBLREF VDDA VSS refcell
xrep9 RRWL REPEN RBLREP VDDA VSS replcell

* ROW 10
xc10_0 WWL10 RWL10 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc10_1 WWL10 RWL10 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc10_2 WWL10 RWL10 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc10_3 WWL10 RWL10 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc10_4 WWL10 RWL10 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc10_5 WWL10 RWL10 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc10_6 WWL10 RWL10 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc10_7 WWL10 RWL10 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc10_8 WWL10 RWL10 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc10_9 WWL10 RWL10 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc10_10 WWL10 RWL10 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc10_11 WWL10 RWL10 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc10_12 WWL10 RWL10 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc10_13 WWL10 RWL10 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc10_14 WWL10 RWL10 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc10_15 WWL10 RWL10 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref10 RWL10 RBLREF VDDA VSS refcell
xrep10 VSS VDDA RBLREP VDDA VSS replcell

* ROW 11
xc11_0 WWL11 RWL11 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc11_1 WWL11 RWL11 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc11_2 WWL11 RWL11 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc11_3 WWL11 RWL11 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc11_4 WWL11 RWL11 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc11_5 WWL11 RWL11 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc11_6 WWL11 RWL11 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc11_7 WWL11 RWL11 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc11_8 WWL11 RWL11 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc11_9 WWL11 RWL11 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc11_10 WWL11 RWL11 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc11_11 WWL11 RWL11 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc11_12 WWL11 RWL11 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc11_13 WWL11 RWL11 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc11_14 WWL11 RWL11 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc11_15 WWL11 RWL11 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref11 RWL11 RBLREF VDDA VSS refcell
xrep11 VSS VDDA RBLREP VDDA VSS replcell

* ROW 12
xc12_0 WWL12 RWL12 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc12_1 WWL12 RWL12 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc12_2 WWL12 RWL12 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc12_3 WWL12 RWL12 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc12_4 WWL12 RWL12 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc12_5 WWL12 RWL12 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc12_6 WWL12 RWL12 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc12_7 WWL12 RWL12 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc12_8 WWL12 RWL12 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc12_9 WWL12 RWL12 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc12_10 WWL12 RWL12 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc12_11 WWL12 RWL12 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc12_12 WWL12 RWL12 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc12_13 WWL12 RWL12 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc12_14 WWL12 RWL12 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc12_15 WWL12 RWL12 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref12 RWL12 RBLREF VDDA VSS refcell
xrep12 VSS VDDA RBLREP VDDA VSS replcell

* ROW 13
xc13_0 WWL13 RWL13 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc13_1 WWL13 RWL13 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc13_2 WWL13 RWL13 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc13_3 WWL13 RWL13 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc13_4 WWL13 RWL13 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc13_5 WWL13 RWL13 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc13_6 WWL13 RWL13 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc13_7 WWL13 RWL13 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc13_8 WWL13 RWL13 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc13_9 WWL13 RWL13 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc13_10 WWL13 RWL13 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc13_11 WWL13 RWL13 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc13_12 WWL13 RWL13 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc13_13 WWL13 RWL13 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc13_14 WWL13 RWL13 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc13_15 WWL13 RWL13 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref13 RWL13 RBLREF VDDA VSS refcell
xrep13 VSS VDDA RBLREP VDDA VSS replcell

* ROW 14
xc14_0 WWL14 RWL14 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc14_1 WWL14 RWL14 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc14_2 WWL14 RWL14 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc14_3 WWL14 RWL14 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc14_4 WWL14 RWL14 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc14_5 WWL14 RWL14 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc14_6 WWL14 RWL14 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc14_7 WWL14 RWL14 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc14_8 WWL14 RWL14 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc14_9 WWL14 RWL14 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc14_10 WWL14 RWL14 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc14_11 WWL14 RWL14 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc14_12 WWL14 RWL14 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc14_13 WWL14 RWL14 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc14_14 WWL14 RWL14 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc14_15 WWL14 RWL14 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref14 RWL14 RBLREF VDDA VSS refcell
xrep14 VSS VDDA RBLREP VDDA VSS replcell

* ROW 15
xc15_0 WWL15 RWL15 WBL0 WBLB0 RBL0 VDDA VSS bitcell8t
xc15_1 WWL15 RWL15 WBL1 WBLB1 RBL1 VDDA VSS bitcell8t
xc15_2 WWL15 RWL15 WBL2 WBLB2 RBL2 VDDA VSS bitcell8t
xc15_3 WWL15 RWL15 WBL3 WBLB3 RBL3 VDDA VSS bitcell8t
xc15_4 WWL15 RWL15 WBL4 WBLB4 RBL4 VDDA VSS bitcell8t
xc15_5 WWL15 RWL15 WBL5 WBLB5 RBL5 VDDA VSS bitcell8t
xc15_6 WWL15 RWL15 WBL6 WBLB6 RBL6 VDDA VSS bitcell8t
xc15_7 WWL15 RWL15 WBL7 WBLB7 RBL7 VDDA VSS bitcell8t
xc15_8 WWL15 RWL15 WBL8 WBLB8 RBL8 VDDA VSS bitcell8t
xc15_9 WWL15 RWL15 WBL9 WBLB9 RBL9 VDDA VSS bitcell8t
xc15_10 WWL15 RWL15 WBL10 WBLB10 RBL10 VDDA VSS bitcell8t
xc15_11 WWL15 RWL15 WBL11 WBLB11 RBL11 VDDA VSS bitcell8t
xc15_12 WWL15 RWL15 WBL12 WBLB12 RBL12 VDDA VSS bitcell8t
xc15_13 WWL15 RWL15 WBL13 WBLB13 RBL13 VDDA VSS bitcell8t
xc15_14 WWL15 RWL15 WBL14 WBLB14 RBL14 VDDA VSS bitcell8t
xc15_15 WWL15 RWL15 WBL15 WBLB15 RBL15 VDDA VSS bitcell8t
xref15 RWL15 RBLREF VDDA VSS refcell
xrep15 VSS VDDA RBLREP VDDA VSS replcell

* EDGE WIRING
* The extracted leaf cells carry each line's wiring inside the array. What they miss is the
* run of every bitline through the edge dummy row and the coupling between neighbouring cells.
* These values were estimated from the core as drawn before its read bitline shields, and are
* smaller than the shielded core less its cells (about 7.6 fF a bitline, 10.4 fF on RBLREF).
* make edge-wiring is to write this section from the extraction, and stops while a cell alone
* carries more to VSS than it does in the array.
Crbl0 RBL0 VSS 4f
Crbl1 RBL1 VSS 4f
Crbl2 RBL2 VSS 4f
Crbl3 RBL3 VSS 4f
Crbl4 RBL4 VSS 4f
Crbl5 RBL5 VSS 4f
Crbl6 RBL6 VSS 4f
Crbl7 RBL7 VSS 4f
Crbl8 RBL8 VSS 4f
Crbl9 RBL9 VSS 4f
Crbl10 RBL10 VSS 4f
Crbl11 RBL11 VSS 4f
Crbl12 RBL12 VSS 4f
Crbl13 RBL13 VSS 4f
Crbl14 RBL14 VSS 4f
Crbl15 RBL15 VSS 4f
Crblref RBLREF VSS 2f
Crblrep RBLREP VSS 4f
Cwbl0 WBL0 VSS 1f
Cwblb0 WBLB0 VSS 1f
Cwbl1 WBL1 VSS 1f
Cwblb1 WBLB1 VSS 1f
Cwbl2 WBL2 VSS 1f
Cwblb2 WBLB2 VSS 1f
Cwbl3 WBL3 VSS 1f
Cwblb3 WBLB3 VSS 1f
Cwbl4 WBL4 VSS 1f
Cwblb4 WBLB4 VSS 1f
Cwbl5 WBL5 VSS 1f
Cwblb5 WBLB5 VSS 1f
Cwbl6 WBL6 VSS 1f
Cwblb6 WBLB6 VSS 1f
Cwbl7 WBL7 VSS 1f
Cwblb7 WBLB7 VSS 1f
Cwbl8 WBL8 VSS 1f
Cwblb8 WBLB8 VSS 1f
Cwbl9 WBL9 VSS 1f
Cwblb9 WBLB9 VSS 1f
Cwbl10 WBL10 VSS 1f
Cwblb10 WBLB10 VSS 1f
Cwbl11 WBL11 VSS 1f
Cwblb11 WBLB11 VSS 1f
Cwbl12 WBL12 VSS 1f
Cwblb12 WBLB12 VSS 1f
Cwbl13 WBL13 VSS 1f
Cwblb13 WBLB13 VSS 1f
Cwbl14 WBL14 VSS 1f
Cwblb14 WBLB14 VSS 1f
Cwbl15 WBL15 VSS 1f
Cwblb15 WBLB15 VSS 1f
* END EDGE WIRING
.ends core
