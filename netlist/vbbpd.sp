* vbbpd: voltage-domain bang-bang detector
.subckt vbbpd VDD VSS IB REF DIV CAL CLKREF DEC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NSU3 NSU2 NSU1 NSU0 NSD3 NSD2 NSD1 NSD0
Xpulse VDD VSS REF DIV CAL CLKREF CHG DVC SHR CMP RST pulsegen
Xsource VDD VSS IB CHG VS1 chgsrc
Xdac VDD VSS VS1 VS2 DVC SHR RST CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NSU3 NSU2 NSU1 NSU0 NSD3 NSD2 NSD1 NSD0 cdac
Xcomp VDD VSS VS2 CMP DEC strongarm
.ends
