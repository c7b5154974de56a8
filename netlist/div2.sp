* div2: TSPC divide-by-2, released by a flop on CK
.subckt div2 VDD VSS CK RSTN Q RSTNQ

* reset input
Nrp1 RST RSTN VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nrn1 RST RSTN VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nrp2 RSTD RST VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ restores RSTN polarity for the release flop
Nrn2 RSTD RST VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ restores RSTN polarity for the release flop

* release flop
* A TSPC flop samples RSTD on the CK rising edge, so the divider starts a fixed number
* of CK cycles after the edge that first sees RSTN high. RSTQ is high in reset.
Nfp1 F1 RSTD VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ samples a level that moves once, minimum
Nfp2 FA CK F1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, keeps the CK load at four fins
Nfn1 FA RSTD VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ samples a level that moves once, minimum
Nfp3 FB CK VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, keeps the CK load at four fins
Nfn2 FB FA F2 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, one gate load on FA
Nfn3 F2 CK VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, keeps the CK load at four fins
Nfp4 RSTQ FB VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, the release has one CK cycle to reach A
Nfn4 RSTQ FB F3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, the release has one CK cycle to reach A
Nfn5 F3 CK VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, keeps the CK load at four fins
Nfpr RSTQ RSTD VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds RSTQ high in reset, where it would float while CK is low

* release, asserted at once by RST and lifted by the flop
Nop1 O1 RST VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high PMOS stack drives the A reset pair and div8to10's reset inverter
Nop2 RSTNQ RSTQ O1 VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ RSTQ falls last, so it sits next to the output
Non1 RSTNQ RSTQ VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ assertion is not timed
Non2 RSTNQ RST VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ assertion is not timed

* p latch, transparent while CK is low
Np1 P1 X VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high PMOS stack must raise A within half of a 6.5 GHz cycle at ss
Np2 A CK P1 VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two-high PMOS stack must raise A within half of a 6.5 GHz cycle at ss
Nn1 A X P3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ pull-down runs unclocked, one fin keeps the X load small
Nn1r P3 RSTNQ VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series reset switch, two fins so the stack matches Nn1 alone

* Reset holds A high, so B discharges on every CK high and X sits high with Q low.
* RSTNQ rises just after the sampling edge, A falls and B precharges, and the next
* CK rising edge pulls X low. P1 and X are tied high as well because floating stack
* nodes stop the cold operating point.
Np1r A RSTNQ VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds A high in reset, never fights because Nn1r is off
Np1s P1 RSTNQ VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeps P1 defined in reset
Np4r X RSTNQ VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeps X defined in reset while CK is low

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
Crstd RSTD VSS {cwire}
Cf1 F1 VSS {cwire}
Cfa FA VSS {cwire}
Cfb FB VSS {cwire}
Cf2 F2 VSS {cwire}
Cf3 F3 VSS {cwire}
Crstq RSTQ VSS {cwire}
Co1 O1 VSS {cwire}
Crstnq RSTNQ VSS {cwire}
Cp1 P1 VSS {cwire}
Cp3 P3 VSS {cwire}
Ca A VSS {cwire}
Cb B VSS {cwire}
Cn2 N2 VSS {cwire}
Cx X VSS {cwire}
Cn3 N3 VSS {cwire}
Cq Q VSS {cwire}
.ends
