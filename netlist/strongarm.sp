* strongarm: VS2 against VDD/2, StrongARM with SR latch
.subckt strongarm VDD VSS VS2 CMP DEC

* clock
Ncmpp CMPB CMP VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ own input inverter, light load on pulsegen
Ncmpn CMPB CMP VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ own input inverter, light load on pulsegen
Nclkp CLK CMPB VDD VDD pmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the tail and four precharge gates, about 40 fins
Nclkn CLK CMPB VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the tail and four precharge gates, about 40 fins

* reference
* The divider sits between equal caps to both rails, so VREF follows VDD/2 at high frequency and
* the kickback lands on about the same capacitance as on VS2.
Rtop VDD VREF {50k*rscale}
Rbot VREF VSS {50k*rscale}
Crefp VREF VDD {200f*cscale}
Crefn VREF VSS {200f*cscale}

* StrongARM
Ntail TAIL CLK VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 16 fins, evaluates in about 60 ps at ss
Ninp P VS2 TAIL VSS nmos_lvt nfin=4 m=12 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 48 fins set 3.7 mV sigma a device, lvt for gm at a 0.33 V common mode
Ninn Q VREF TAIL VSS nmos_lvt nfin=4 m=12 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 48 fins set 3.7 mV sigma a device, lvt for gm at a 0.33 V common mode
Nlatn1 X Y P VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 16 fins, offset divided by the pair gain
Nlatn2 Y X Q VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 16 fins, offset divided by the pair gain
Nlatp1 X Y VDD VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 16 fins, enters only after the NMOS latch
Nlatp2 Y X VDD VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 16 fins, enters only after the NMOS latch
Npreq1 X CLK VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge while CMP is low
Npreq2 Y CLK VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge while CMP is low
Npreq3 P CLK VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge so no charge is left from the last decision
Npreq4 Q CLK VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge so no charge is left from the last decision

* SR latch
* X and Y see one inverter each, because a NAND latch loads them by its state and gave 1 mV of hysteresis.
Nxbp XI X VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal load on X whatever DEC holds
Nxbn XI X VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal load on X whatever DEC holds
Nybp YI Y VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal load on Y whatever DEC holds
Nybn YI Y VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal load on Y whatever DEC holds
Nsetp1 SETX YI VDD VDD pmos_rvt nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR, series pair at twice the fins
Nsetp2 DECI DECB SETX VDD pmos_rvt nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR, series pair at twice the fins
Nsetn1 DECI YI VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR, cleared when Y falls
Nsetn2 DECI DECB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR feedback
Nrstp1 RSTX XI VDD VDD pmos_rvt nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR, series pair at twice the fins
Nrstp2 DECB DECI RSTX VDD pmos_rvt nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR, series pair at twice the fins
Nrstn1 DECB XI VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR, cleared when X falls
Nrstn2 DECB DECI VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR feedback

* output
Noutp DEC DECB VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the logic input
Noutn DEC DECB VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the logic input

* start state
* The operating point lands this latch on its metastable point (DECI = DECB = 0.36 V), and the
* transient then fails while it resolves. DEC is started low to avoid it.
.ic v(DECI)=0

Ccmpb CMPB VSS {cwire}
Cclk CLK VSS {cwire}
Cvref VREF VSS {cwire}
Ctail TAIL VSS {cwire}
Cp P VSS {cwire}
Cq Q VSS {cwire}
Cx X VSS {cwire}
Cy Y VSS {cwire}
Cxi XI VSS {cwire}
Cyi YI VSS {cwire}
Cdeci DECI VSS {cwire}
Cdecb DECB VSS {cwire}
Csetx SETX VSS {cwire}
Crstx RSTX VSS {cwire}
Cdec DEC VSS {cwire}
.ends
