* Darter-Bank array with estimated wire loads
* Written by scripts/gen_array.tcl (make arrays). Edit the script, not this file.
*
* The loads assume a 3.4 um x 1.6 um cell. Bitlines are Metal2, 25.6 um long,
* with 0.20 fF/um to each neighbouring track, 0.05 fF/um to the layers above and below,
* and 0.02 fF/um to the line beyond a supply track. Supply tracks count as ground.
* Track order, left to right (replica A, replica B, columns 0 to 7, VSS strips at both edges):
*   VSS TBLA VSS RA_BLB VDDA RA_BLBB VSS RA_BLAB VSS RB_BLAB VSS RB_BLBB VDDA TBLB VSS RB_BLA VSS
*   BLA0 VSS BLB0 VDDA BLBB0 VSS BLAB0 VSS BLAB1 VSS BLBB1 VDDA BLB1 VSS BLA1 VSS BLA2 VSS BLB2 VDDA
*   BLBB2 VSS BLAB2 VSS BLAB3 VSS BLBB3 VDDA BLB3 VSS BLA3 VSS BLA4 VSS BLB4 VDDA BLBB4 VSS BLAB4
*   VSS BLAB5 VSS BLBB5 VDDA BLB5 VSS BLA5 VSS BLA6 VSS BLB6 VDDA BLBB6 VSS BLAB6 VSS BLAB7 VSS
*   BLBB7 VDDA BLB7 VSS BLA7 VSS
* Wordlines run 34 um across both replica columns at 0.20 fF/um, and tracking
* wordlines run the height of the replica column at 0.20 fF/um.

.subckt darter_array_load WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13
+ WLA14 WLA15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4
+ BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7 TWLA_A TWLA_B TBLA
+ RA_BLAB RA_BLB RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS
xarray WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 WLB0
+ WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 BLA0 BLAB0 BLB0
+ BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5
+ BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7 TWLA_A TWLA_B TBLA RA_BLAB RA_BLB
+ RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS darter_array

* Bitlines to ground
XC1 TBLA VSS cparasitic C=11.5f
XC2 RA_BLB VSS cparasitic C=11.5f
XC3 RA_BLBB VSS cparasitic C=11.5f
XC4 RA_BLAB VSS cparasitic C=11.5f
XC5 RB_BLAB VSS cparasitic C=11.5f
XC6 RB_BLBB VSS cparasitic C=11.5f
XC7 TBLB VSS cparasitic C=11.5f
XC8 RB_BLA VSS cparasitic C=11.5f
XC9 BLA0 VSS cparasitic C=11.5f
XC10 BLB0 VSS cparasitic C=11.5f
XC11 BLBB0 VSS cparasitic C=11.5f
XC12 BLAB0 VSS cparasitic C=11.5f
XC13 BLAB1 VSS cparasitic C=11.5f
XC14 BLBB1 VSS cparasitic C=11.5f
XC15 BLB1 VSS cparasitic C=11.5f
XC16 BLA1 VSS cparasitic C=11.5f
XC17 BLA2 VSS cparasitic C=11.5f
XC18 BLB2 VSS cparasitic C=11.5f
XC19 BLBB2 VSS cparasitic C=11.5f
XC20 BLAB2 VSS cparasitic C=11.5f
XC21 BLAB3 VSS cparasitic C=11.5f
XC22 BLBB3 VSS cparasitic C=11.5f
XC23 BLB3 VSS cparasitic C=11.5f
XC24 BLA3 VSS cparasitic C=11.5f
XC25 BLA4 VSS cparasitic C=11.5f
XC26 BLB4 VSS cparasitic C=11.5f
XC27 BLBB4 VSS cparasitic C=11.5f
XC28 BLAB4 VSS cparasitic C=11.5f
XC29 BLAB5 VSS cparasitic C=11.5f
XC30 BLBB5 VSS cparasitic C=11.5f
XC31 BLB5 VSS cparasitic C=11.5f
XC32 BLA5 VSS cparasitic C=11.5f
XC33 BLA6 VSS cparasitic C=11.5f
XC34 BLB6 VSS cparasitic C=11.5f
XC35 BLBB6 VSS cparasitic C=11.5f
XC36 BLAB6 VSS cparasitic C=11.5f
XC37 BLAB7 VSS cparasitic C=11.5f
XC38 BLBB7 VSS cparasitic C=11.5f
XC39 BLB7 VSS cparasitic C=11.5f
XC40 BLA7 VSS cparasitic C=11.5f

* Lines on adjacent tracks

* Lines across a supply track
XC41 TBLA RA_BLB cparasitic C=0.512f
XC42 RA_BLB RA_BLBB cparasitic C=0.512f
XC43 RA_BLBB RA_BLAB cparasitic C=0.512f
XC44 RA_BLAB RB_BLAB cparasitic C=0.512f
XC45 RB_BLAB RB_BLBB cparasitic C=0.512f
XC46 RB_BLBB TBLB cparasitic C=0.512f
XC47 TBLB RB_BLA cparasitic C=0.512f
XC48 RB_BLA BLA0 cparasitic C=0.512f
XC49 BLA0 BLB0 cparasitic C=0.512f
XC50 BLB0 BLBB0 cparasitic C=0.512f
XC51 BLBB0 BLAB0 cparasitic C=0.512f
XC52 BLAB0 BLAB1 cparasitic C=0.512f
XC53 BLAB1 BLBB1 cparasitic C=0.512f
XC54 BLBB1 BLB1 cparasitic C=0.512f
XC55 BLB1 BLA1 cparasitic C=0.512f
XC56 BLA1 BLA2 cparasitic C=0.512f
XC57 BLA2 BLB2 cparasitic C=0.512f
XC58 BLB2 BLBB2 cparasitic C=0.512f
XC59 BLBB2 BLAB2 cparasitic C=0.512f
XC60 BLAB2 BLAB3 cparasitic C=0.512f
XC61 BLAB3 BLBB3 cparasitic C=0.512f
XC62 BLBB3 BLB3 cparasitic C=0.512f
XC63 BLB3 BLA3 cparasitic C=0.512f
XC64 BLA3 BLA4 cparasitic C=0.512f
XC65 BLA4 BLB4 cparasitic C=0.512f
XC66 BLB4 BLBB4 cparasitic C=0.512f
XC67 BLBB4 BLAB4 cparasitic C=0.512f
XC68 BLAB4 BLAB5 cparasitic C=0.512f
XC69 BLAB5 BLBB5 cparasitic C=0.512f
XC70 BLBB5 BLB5 cparasitic C=0.512f
XC71 BLB5 BLA5 cparasitic C=0.512f
XC72 BLA5 BLA6 cparasitic C=0.512f
XC73 BLA6 BLB6 cparasitic C=0.512f
XC74 BLB6 BLBB6 cparasitic C=0.512f
XC75 BLBB6 BLAB6 cparasitic C=0.512f
XC76 BLAB6 BLAB7 cparasitic C=0.512f
XC77 BLAB7 BLBB7 cparasitic C=0.512f
XC78 BLBB7 BLB7 cparasitic C=0.512f
XC79 BLB7 BLA7 cparasitic C=0.512f

* Wordlines
XC80 WLA0 VSS cparasitic C=6.8f
XC81 WLA1 VSS cparasitic C=6.8f
XC82 WLA2 VSS cparasitic C=6.8f
XC83 WLA3 VSS cparasitic C=6.8f
XC84 WLA4 VSS cparasitic C=6.8f
XC85 WLA5 VSS cparasitic C=6.8f
XC86 WLA6 VSS cparasitic C=6.8f
XC87 WLA7 VSS cparasitic C=6.8f
XC88 WLA8 VSS cparasitic C=6.8f
XC89 WLA9 VSS cparasitic C=6.8f
XC90 WLA10 VSS cparasitic C=6.8f
XC91 WLA11 VSS cparasitic C=6.8f
XC92 WLA12 VSS cparasitic C=6.8f
XC93 WLA13 VSS cparasitic C=6.8f
XC94 WLA14 VSS cparasitic C=6.8f
XC95 WLA15 VSS cparasitic C=6.8f
XC96 WLB0 VSS cparasitic C=6.8f
XC97 WLB1 VSS cparasitic C=6.8f
XC98 WLB2 VSS cparasitic C=6.8f
XC99 WLB3 VSS cparasitic C=6.8f
XC100 WLB4 VSS cparasitic C=6.8f
XC101 WLB5 VSS cparasitic C=6.8f
XC102 WLB6 VSS cparasitic C=6.8f
XC103 WLB7 VSS cparasitic C=6.8f
XC104 WLB8 VSS cparasitic C=6.8f
XC105 WLB9 VSS cparasitic C=6.8f
XC106 WLB10 VSS cparasitic C=6.8f
XC107 WLB11 VSS cparasitic C=6.8f
XC108 WLB12 VSS cparasitic C=6.8f
XC109 WLB13 VSS cparasitic C=6.8f
XC110 WLB14 VSS cparasitic C=6.8f
XC111 WLB15 VSS cparasitic C=6.8f

* Tracking wordlines
XC112 TWLA_A VSS cparasitic C=5.12f
XC113 TWLA_B VSS cparasitic C=5.12f
XC114 TWLB_A VSS cparasitic C=5.12f
XC115 TWLB_B VSS cparasitic C=5.12f

.ends darter_array_load
