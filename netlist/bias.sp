* bias: self-biased PTAT plus VGS/R current reference with start-up
.subckt bias VDD VSS EN IBLDO IBLAD IBCHG

* enable buffering
Npe1 ENB EN VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nne1 ENB EN VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Npe2 ENT ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nne2 ENT ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Noff GATE ENT VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ parks the mirror gate at VDD when disabled

* core mirror
Npa NODEA GATE VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ high density lowers GATE, which keeps the OTA pair out of triode at 125 C
Npb NODEB GATE VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ matched to Npa

* PTAT pair, 1:8 in weak inversion
Nma NODEA NODEA VSS VSS nmos_rvt nfin=2 m=4 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ low density puts the diode deep in weak inversion for a steeper VGS slope
Nmb NODEC NODEC VSS VSS nmos_rvt nfin=2 m=32 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ eight units give n*Vt*ln(8) across Rptat
Rptat NODEB NODEC {30k*rscale}

* VGS/R branches, equal so the OTA can balance them
Rctat1 NODEA VSS {75k*rscale}
Rctat2 NODEB VSS {75k*rscale}

* error amplifier forcing NODEA = NODEB
Ntail TAIL GATE VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ copies the branch current
Nin1 MIR NODEA TAIL TAIL pmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ lvt balances tail headroom at 0.665 V against pair headroom at 125 C
Nin2 AMP NODEB TAIL TAIL pmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matched to Nin1
Nld1 MIR MIR VSS VSS nmos_lvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
Nld2 AMP MIR VSS VSS nmos_lvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
Ndrive GATE AMP VSS VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ twice the load density, so AMP rests at the MIR level and the pair has no systematic offset
Ndiode GATE GATE VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ sets GATE for the mirror
Ccomp AMP VSS {0.1p*cscale}
Nampoff AMP ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeps Ndrive off while disabled

* start-up, releases once the PTAT diode carries current
* Below about 0.25 V at -40 C both diodes are off, and the two Rctat branches balance at any current,
* so the core has a flat family of low-current states. An lvt sense let the kick go inside it, which
* left Newton a near-singular direction and transients a slow climb (VREF a few mV low).
Rstart VDD KICK {2e6*rscale}
Nsense KICK NODEA VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ rvt like the diode, so the kick holds until the diode conducts
Nkick GATE KICK VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ drags the gate down from the zero-current state
Nlift VDD KICK AMP VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ follower lifts AMP during the kick, so the OTA does not have to slew it up
Nhold KICK ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ no start-up kick while disabled

* outputs
Nold IBLDO GATE VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 10 uA into the ldo bias diode
Nolad IBLAD GATE VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 10 uA into the ladder reference resistor
Nochg SINK GATE VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 20 uA feeds the sink mirror
Nsink SINK SINK VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ sink mirror diode
Nochgo IBCHG SINK VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 20 uA sunk from the chgsrc diode
Nsinkoff SINK ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeps IBCHG off when disabled

* wiring
CWENB ENB VSS {cwire}
CWENT ENT VSS {cwire}
CWGATE GATE VSS {cwire}
CWNODEA NODEA VSS {cwire}
CWNODEB NODEB VSS {cwire}
CWNODEC NODEC VSS {cwire}
CWTAIL TAIL VSS {cwire}
CWMIR MIR VSS {cwire}
CWAMP AMP VSS {cwire}
CWKICK KICK VSS {cwire}
CWSINK SINK VSS {cwire}
CWIBLDO IBLDO VSS {cwire}
CWIBLAD IBLAD VSS {cwire}
CWIBCHG IBCHG VSS {cwire}
.ends
