* ldo: two-stage error amplifier and PMOS pass device, unity feedback
.subckt ldo VDD VSS IB EN VREF VREG

* enable buffering
Npe1 ENB EN VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nne1 ENB EN VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Npe2 ENT ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nne2 ENT ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nibd IB ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drains IB and starves every stage while disabled
Nampoff AMP ENT VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds the driver off while disabled
Ngoff GATE ENT VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the pass device off while disabled

* bias
Nib IB IB VSS VSS nmos_rvt nfin=4 m=2 l=42n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ diode for the 10 uA from bias, its noise filtered like the bias core's
Ntail TAIL TAILG VSS VSS nmos_rvt nfin=4 m=480 l=42n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 2.4 mA tail, 1:240 to Nib
Nnb PCAS TAILG VSS VSS nmos_rvt nfin=4 m=8 l=42n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 40 uA into the PMOS cascode bias, from the filtered gate
Npb PCAS PCAS VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ rvt at 40 uA puts PCAS about 0.42 V below VDD, so Ndrv keeps 0.2 V
Nnbp NCAS PCAS VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 10 uA into the NMOS cascode bias
Nncb NCAS NCAS VSS VSS nmos_rvt nfin=1 l=84n asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ high density sets NCAS near 0.48 V, so Nsink keeps 0.2 V

* tail filter
* The pair's systematic offset moves with its tail current, so the bias core's noise on IB reached VREG
* up to the loop's crossover (7 nV/rtHz at 1 MHz at ss). Rtf and Ctf put a 5 kHz corner on the tail's
* gate. Ctf is kept small because the 10 uA from bias charges it at start-up, and Nfast shorts Rtf
* for the first 0.3 to 0.6 us after EN so that the tail follows IB while bias starts.
Rtf IB TAILG {20meg*rscale}
Ctf TAILG VSS {1.5p*cscale}
Nfast TAILG START IB VSS nmos_slvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ a few kOhm against Ctf while START is high

* start-up timer
Rtime ENT TIMER {2meg*rscale}
Ctime TIMER VSS {0.3p*cscale}
Ntclr TIMER ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ clears the timer while disabled
Nps START TIMER VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, START is high until TIMER crosses
Nns START TIMER VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, START is high until TIMER crosses

* input stage
* NMOS inputs, because VREF reaches 0.60 V at VDD = 0.665 V. At that tap at ss the VREF side runs
* out of drain voltage, and VREG stops about 15 mV short with 5 mA drawn. The pair is minimum length:
* its gate current flows through Rfilt, and a 4L pair at 1.2 mA a side with 20 MOhm put VREF 1.3 mV
* low at ss.
Nina DIODE SENSE TAIL VSS nmos_lvt nfin=4 m=192 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 1.2 mA a side in weak inversion, so each input adds about 0.9 nV/rtHz at VREG at ss
Ninb AMP VREF TAIL VSS nmos_lvt nfin=4 m=192 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ matched to Nina
Nlda DIODE DIODE VDD VDD pmos_slvt nfin=4 m=256 l=84n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror load, low density keeps DIODE near 0.41 V at ss for the pair's drain, 4L for flicker
Nldb AMP DIODE VDD VDD pmos_slvt nfin=4 m=256 l=84n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ matched to Nlda

* loop probe
Vsense SENSE VREG 0

* compensation
* Rzero sets the loop gain above a few MHz, where the loop crosses over on Cout. Czero adds the
* integrator below 4 MHz for DC accuracy. Czero goes to VDD so that AMP, and with it Ndrv's
* current, follows VDD ripple. Both scale with the pair's gm, which keeps the crossover and phase
* margin and halves Rzero's noise at the input against 1.2 kOhm at 300 uA.
Rzero AMP ZERO {150*rscale}
Czero ZERO VDD {264p*cscale}

* second stage
* Ndrv's current is mirrored into Ndio, whose gate is the pass gate. Every current source on the
* way is cascoded against VDD ripple, because its output conductance is multiplied by the 1:6.25
* mirror into the pass device. The stage runs at twice the current of a 1:12.5 mirror for the same
* gain, which lowers its noise at VREG by 30%.
Ndrv CASP AMP VDD VDD pmos_slvt nfin=4 m=128 l=42n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ near the 5 GHz band's current with AMP at the DIODE level, so little offset
Ncasp X PCAS CASP VDD pmos_slvt nfin=4 m=192 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ cascode, low VSG leaves Ndrv its drain voltage
Nx X X VSS VSS nmos_lvt nfin=4 m=192 l=42n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror diode
Nsink CASN X VSS VSS nmos_lvt nfin=4 m=192 l=42n asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 1:1 to Nx
Ncasn GATE NCAS CASN VSS nmos_lvt nfin=4 m=384 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ cascode, keeps the sink's current off VDD
Ndio GATE GATE VDD VDD pmos_slvt nfin=4 m=96 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 1:6.25 to the pass device, so GATE follows VDD

* pass device and output capacitor
* Cout is 3 nF ideal, against a pass device output conductance of up to 9 mS at ss with 0.17 V
* across it: -43 dB at 50 MHz.
Npass VREG GATE VDD VDD pmos_slvt nfin=4 m=600 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ weak inversion at 5 mA keeps it saturated down to 0.17 V
Cout VREG VSS {3n*cscale}

* wiring
CWENB ENB VSS {cwire}
CWENT ENT VSS {cwire}
CWIB IB VSS {cwire}
CWTAIL TAIL VSS {cwire}
CWTAILG TAILG VSS {cwire}
CWTIMER TIMER VSS {cwire}
CWSTART START VSS {cwire}
CWPCAS PCAS VSS {cwire}
CWNCAS NCAS VSS {cwire}
CWDIODE DIODE VSS {cwire}
CWAMP AMP VSS {cwire}
CWZERO ZERO VSS {cwire}
CWCASP CASP VSS {cwire}
CWX X VSS {cwire}
CWCASN CASN VSS {cwire}
CWGATE GATE VSS {cwire}
CWSENSE SENSE VSS {cwire}
CWVREG VREG VSS {cwire}
.ends
