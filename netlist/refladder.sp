* refladder: regulated 16-tap reference string with PMOS tap selector and VREF filter
.subckt refladder VDD VSS IB BAND3 BAND2 BAND1 BAND0 FBYP VREF

* code buffering
Npbi3 B3N BAND3 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbi3 B3N BAND3 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbt3 B3P B3N VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbt3 B3P B3N VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbi2 B2N BAND2 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbi2 B2N BAND2 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbt2 B2P B2N VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbt2 B2P B2N VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbi1 B1N BAND1 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbi1 B1N BAND1 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbt1 B1P B1N VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbt1 B1P B1N VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbi0 B0N BAND0 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbi0 B0N BAND0 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npbt0 B0P B0N VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Nnbt0 B0P B0N VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static code
Npfi FBYPN FBYP VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nnfi FBYPN FBYP VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control

* string reference
* IB is dropped across Rset at about 0.30 V, well inside the bias mirror headroom. The string
* itself is driven by Ntop under feedback, because a plain current source cannot stay saturated
* under a 0.60 V tap at VDD = 0.665 V.
* Two stages: the mirror-loaded pair drives Ndrive, whose diode load Ntop mirrors. X rests near
* the MIR level, so the pair has almost no systematic offset. With the pair loaded by Ntop's gate
* directly, X sat 0.2 V above MIR and FB stood 6 mV above IB at -40 C and 26 mV at 125 C (tt).
Rset IB VSS {26.6k*rscale}
Rtail VDD TAIL {30k*rscale}
Nins X FB TAIL TAIL pmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ lvt keeps the pair saturated with a 0.30 V input at 0.665 V
Ninf MIR IB TAIL TAIL pmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matched to Nins
Nldm MIR MIR VSS VSS nmos_lvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
Nldo X MIR VSS VSS nmos_lvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
Ccomp X VSS {0.4p*cscale} $ dominant pole: a band step settles to 1 mV in 70 to 125 ns with one 5 mV undershoot
Ndrive OUT X VSS VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ twice the load fins for about the load's current density at 3 uA
Ndiode OUT OUT VDD VDD pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 1:12 to Ntop, so the second stage draws about 3 uA
Ntop TAP15 OUT VDD VDD pmos_slvt nfin=8 m=3 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ wide enough to carry 40 uA in triode with 65 mV across at 0.665 V

* string, 40 uA, 16.7 mV a tap
Rs15 TAP15 TAP14 {416.67*rscale}
Rs14 TAP14 TAP13 {416.67*rscale}
Rs13 TAP13 TAP12 {416.67*rscale}
Rs12 TAP12 TAP11 {416.67*rscale}
Rs11 TAP11 TAP10 {416.67*rscale}
Rs10 TAP10 TAP9 {416.67*rscale}
Rs9 TAP9 TAP8 {416.67*rscale}
Rs8 TAP8 TAP7 {416.67*rscale}
Rs7 TAP7 TAP6 {416.67*rscale}
Rs6 TAP6 TAP5 {416.67*rscale}
Rs5 TAP5 TAP4 {416.67*rscale}
Rs4 TAP4 TAP3 {416.67*rscale}
Rs3 TAP3 TAP2 {416.67*rscale}
Rs2 TAP2 TAP1 {416.67*rscale}
Rs1 TAP1 TAP0 {416.67*rscale}
Rlow TAP0 FB {1250*rscale}
Rbot FB VSS {7500*rscale}

* tap selector
* PMOS pass gates are enough here, because every tap sits at 0.35 V or more above the gate low level.
* Three in parallel a level, so that VREF steps with the bypass closed about as fast as with 3 pF on it.
Nsw00a L1S0 B0P TAP0 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw00b L1S0 B0N TAP1 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw01a L1S1 B0P TAP2 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw01b L1S1 B0N TAP3 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw02a L1S2 B0P TAP4 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw02b L1S2 B0N TAP5 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw03a L1S3 B0P TAP6 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw03b L1S3 B0N TAP7 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw04a L1S4 B0P TAP8 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw04b L1S4 B0N TAP9 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw05a L1S5 B0P TAP10 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw05b L1S5 B0N TAP11 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw06a L1S6 B0P TAP12 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw06b L1S6 B0N TAP13 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw07a L1S7 B0P TAP14 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND0 is low
Nsw07b L1S7 B0N TAP15 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND0 is high
Nsw10a L2S0 B1P L1S0 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND1 is low
Nsw10b L2S0 B1N L1S1 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND1 is high
Nsw11a L2S1 B1P L1S2 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND1 is low
Nsw11b L2S1 B1N L1S3 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND1 is high
Nsw12a L2S2 B1P L1S4 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND1 is low
Nsw12b L2S2 B1N L1S5 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND1 is high
Nsw13a L2S3 B1P L1S6 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND1 is low
Nsw13b L2S3 B1N L1S7 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND1 is high
Nsw20a L3S0 B2P L2S0 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND2 is low
Nsw20b L3S0 B2N L2S1 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND2 is high
Nsw21a L3S1 B2P L2S2 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND2 is low
Nsw21b L3S1 B2N L2S3 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND2 is high
Nsw30a MUX B3P L3S0 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the lower tap while BAND3 is low
Nsw30b MUX B3N L3S1 VDD pmos_slvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ passes the upper tap while BAND3 is high

* VREF filter and bypass
* A 120 us corner keeps the bias core's flicker noise off VREG above the loop's bandwidth: at 100 kHz
* VREG read 38 nV/rtHz with 30 us and 11 with 120 us (tt), and Rfilt's own noise falls with it. The
* bypass carries band steps, and opening it leaves about 55 uV on VREF (about 1.4 MHz), which decays
* with the filter.
Rfilt MUX VREF {15meg*rscale}
Cfilt VREF VSS {8p*cscale}
Nbyp VREF FBYPN MUX VDD pmos_rvt nfin=8 m=4 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ rvt, because an open slvt bypass conducts about as much as Rfilt at 125 C

* wiring
CWB3N B3N VSS {cwire}
CWB3P B3P VSS {cwire}
CWB2N B2N VSS {cwire}
CWB2P B2P VSS {cwire}
CWB1N B1N VSS {cwire}
CWB1P B1P VSS {cwire}
CWB0N B0N VSS {cwire}
CWB0P B0P VSS {cwire}
CWFBYPN FBYPN VSS {cwire}
CWTAIL TAIL VSS {cwire}
CWOUT OUT VSS {cwire}
CWX X VSS {cwire}
CWMIR MIR VSS {cwire}
CWFB FB VSS {cwire}
CWTAP0 TAP0 VSS {cwire}
CWTAP1 TAP1 VSS {cwire}
CWTAP2 TAP2 VSS {cwire}
CWTAP3 TAP3 VSS {cwire}
CWTAP4 TAP4 VSS {cwire}
CWTAP5 TAP5 VSS {cwire}
CWTAP6 TAP6 VSS {cwire}
CWTAP7 TAP7 VSS {cwire}
CWTAP8 TAP8 VSS {cwire}
CWTAP9 TAP9 VSS {cwire}
CWTAP10 TAP10 VSS {cwire}
CWTAP11 TAP11 VSS {cwire}
CWTAP12 TAP12 VSS {cwire}
CWTAP13 TAP13 VSS {cwire}
CWTAP14 TAP14 VSS {cwire}
CWTAP15 TAP15 VSS {cwire}
CWL1S0 L1S0 VSS {cwire}
CWL1S1 L1S1 VSS {cwire}
CWL1S2 L1S2 VSS {cwire}
CWL1S3 L1S3 VSS {cwire}
CWL1S4 L1S4 VSS {cwire}
CWL1S5 L1S5 VSS {cwire}
CWL1S6 L1S6 VSS {cwire}
CWL1S7 L1S7 VSS {cwire}
CWL2S0 L2S0 VSS {cwire}
CWL2S1 L2S1 VSS {cwire}
CWL2S2 L2S2 VSS {cwire}
CWL2S3 L2S3 VSS {cwire}
CWL3S0 L3S0 VSS {cwire}
CWL3S1 L3S1 VSS {cwire}
CWMUX MUX VSS {cwire}
CWIB IB VSS {cwire}
CWVREF VREF VSS {cwire}
.ends
