* pll: Cupvane analog top, every leaf block of the loop
.subckt pll VDD VSS EN REF CAL FBYP RSTN SEL1 SEL0 BAND3 BAND2 BAND1 BAND0
+ FI11 FI10 FI9 FI8 FI7 FI6 FI5 FI4 FI3 FI2 FI1 FI0 FP2 FP1 FP0
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NSU3 NSU2 NSU1 NSU0 NSD3 NSD2 NSD1 NSD0 CLKREF DEC CLK_OUT

* reference and regulator
Xbias VDD VSS EN IBLDO IBLAD IBCHG bias
Xladder VDD VSS IBLAD BAND3 BAND2 BAND1 BAND0 FBYP VREF refladder
Xldo VDD VSS IBLDO EN VREF VREG ldo

* oscillator
Xring VREG VSS R0 R1 R2 ring
Xdrive VREG VSS FI11 FI10 FI9 FI8 FI7 G11 G10 G9 G8 G7 finedrv
Xbank0 VREG VSS R0 G11 G10 G9 G8 G7 FI6 FI5 FI4 FI3 FI2 FI1 FI0 FP2 FP1 FP0 finebank
Xbank1 VREG VSS R1 G11 G10 G9 G8 G7 FI6 FI5 FI4 FI3 FI2 FI1 FI0 FP2 FP1 FP0 finebank
Xbank2 VREG VSS R2 G11 G10 G9 G8 G7 FI6 FI5 FI4 FI3 FI2 FI1 FI0 FP2 FP1 FP0 finebank
Xbuffer VDD VSS R0 CLK_OUT CLK_DIV outbuf

* feedback divider
Xdiv2 VDD VSS CLK_DIV RSTN Q RSTNQ div2
Xdivider VDD VSS Q RSTNQ SEL1 SEL0 DIV div8to10

* detector
Xpulse VDD VSS REF DIV CAL CLKREF CHG DVC SHR CMP RST pulsegen
Xsource VDD VSS IBCHG CHG VS1 chgsrc
Xdac VDD VSS VS1 VS2 DVC SHR RST CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NSU3 NSU2 NSU1 NSU0 NSD3 NSD2 NSD1 NSD0 cdac
Xcomp VDD VSS VS2 CMP DEC strongarm
.ends
