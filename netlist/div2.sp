* div2: TSPC divide-by-2 with synchronous-release reset
.subckt div2 VDD VSS CK RSTN Q

* reset input
Nrp1 RST RSTN VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nrn1 RST RSTN VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nrp2 RSTI RST VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ restores RSTN polarity for the A reset pair
Nrn2 RSTI RST VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ restores RSTN polarity for the A reset pair

* p latch, transparent while CK is low
Np1 P1 X VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high PMOS stack must raise A within half of a 6.5 GHz cycle at ss
Np2 A CK P1 VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high PMOS stack must raise A within half of a 6.5 GHz cycle at ss
Nn1 A X P3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ pull-down runs unclocked, one fin keeps the X load small
Nn1r P3 RSTI VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series reset switch, two fins so the stack matches Nn1 alone

* Reset holds A high, so B discharges on every CK high and X sits high with Q low.
* Nothing moves when RSTN rises until the next CK rising edge pulls X low. P1 and X
* are tied high as well because floating stack nodes stop the cold operating point.
Np1r A RSTI VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds A high in reset, never fights because Nn1r is off
Np1s P1 RSTI VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeps P1 defined in reset
Np4r X RSTI VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeps X defined in reset while CK is low

* precharge stage
Np3 B CK VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges B in the CK low half at ss 6.5 GHz
Nn2 B A N2 VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ discharges B against the X and Q load in half a cycle
Nn3 N2 CK VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ discharges B against the X and Q load in half a cycle

* n latch
Np4 X B VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives X, the feedback and the output inverter
Nn4 X B N3 VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high NMOS stack pulls X low on the CK rising edge
Nn5 N3 CK VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high NMOS stack pulls X low on the CK rising edge

* output
Npq Q X VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the div8to10 clock inverter and wire
Nnq Q X VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the div8to10 clock inverter and wire

* wire load
Crst RST VSS {cwire}
Crsti RSTI VSS {cwire}
Cp1 P1 VSS {cwire}
Cp3 P3 VSS {cwire}
Ca A VSS {cwire}
Cb B VSS {cwire}
Cn2 N2 VSS {cwire}
Cx X VSS {cwire}
Cn3 N3 VSS {cwire}
Cq Q VSS {cwire}
.ends
