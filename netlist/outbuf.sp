* Ring output buffer restoring full VDD swing
.subckt outbuf VDD VSS IN CLK_OUT CLK_DIV

* AC coupling and self-biased stage
Ccouple IN bias {40f*cscale}
Rbias bias mid {50k*rscale}
Np1 mid bias VDD VDD pmos_lvt nfin=3 m=4 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ biased at its own threshold, 12 fins keep the load on R0 small
Nn1 mid bias VSS VSS nmos_lvt nfin=3 m=4 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ same as the pull-up
Cbias bias VSS {cwire}
Cmid mid VSS {cwire}

* serializer clock
Np2 outa mid VDD VDD pmos_lvt nfin=3 m=6 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ sharpens mid ahead of the output stage
Nn2 outa mid VSS VSS nmos_lvt nfin=3 m=6 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ same as the pull-up
Np3 CLK_OUT outa VDD VDD pmos_lvt nfin=3 m=16 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ 48 fins give even edges into 30 fF
Nn3 CLK_OUT outa VSS VSS nmos_lvt nfin=3 m=16 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ same as the pull-up
Couta outa VSS {cwire}
Cout CLK_OUT VSS {cwire}

* divider clock
Np4 outb mid VDD VDD pmos_lvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ own branch keeps the divider load off CLK_OUT
Nn4 outb mid VSS VSS nmos_lvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ same as the pull-up
Np5 CLK_DIV outb VDD VDD pmos_lvt nfin=3 m=2 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ TSPC clock input of 8 fins
Nn5 CLK_DIV outb VSS VSS nmos_lvt nfin=3 m=2 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ same as the pull-up
Coutb outb VSS {cwire}
Cdiv CLK_DIV VSS {cwire}
.ends
