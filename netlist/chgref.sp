* chgref: switched-capacitor charge-current reference, I = C x VDD x f_ref
.subckt chgref VDD VSS EN REF IBCHG

* enable and clock gating
Nenp ENB EN VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static control
Nenn ENB EN VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static control
Ngatep1 REFG REF VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ NAND of REF and EN, stops the switches when disabled
Ngatep2 REFG EN VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ NAND of REF and EN
Ngaten1 REFG REF GATEX VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair of the NAND
Ngaten2 GATEX EN VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair of the NAND
Nrefp REFGB REFG VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ second phase source
Nrefn REFGB REFG VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ second phase source

* non-overlapping phases
* Each NOR waits for the other phase's last buffer, so a dump switch closes only after the charge switch
* of its half has opened.
Nnor1pa NOR1X REFG VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR series pair, phase 1 high while REF is high
Nnor1pb PH1 PH2N NOR1X VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR series pair
Nnor1na PH1 REFG VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ NOR pull-down
Nnor1nb PH1 PH2N VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ NOR pull-down
Nnor2pa NOR2X REFGB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR series pair, phase 2 high while REF is low
Nnor2pb PH2 PH1N NOR2X VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR series pair
Nnor2na PH2 REFGB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ NOR pull-down
Nnor2nb PH2 PH1N VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ NOR pull-down
Nph1bp PH1B PH1 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin charge switch of half A
Nph1bn PH1B PH1 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin charge switch of half A
Nph1np PH1N PH1B VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin dump switch of half B and the other NOR
Nph1nn PH1N PH1B VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin dump switch of half B and the other NOR
Nph2bp PH2B PH2 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin charge switch of half B
Nph2bn PH2B PH2 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin charge switch of half B
Nph2np PH2N PH2B VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin dump switch of half A and the other NOR
Nph2nn PH2N PH2B VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 8-fin dump switch of half A and the other NOR

* switched capacitors
* Two halves in antiphase each dump C x (VDD - VX) into X once a cycle, so the ripple on X is at twice
* f_ref and its f_ref part cancels.
Nchga TOPA PH1B VDD VDD pmos_lvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ about 1.4 kohm at ss, charges half A to VDD in 25 time constants
Ndumpa TOPA PH2N X VSS nmos_slvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ slvt with X at VDD/2, settles the dump as fully as the charge
Nchgb TOPB PH2B VDD VDD pmos_lvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ twin of the half A charge switch
Ndumpb TOPB PH1N X VSS nmos_slvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ twin of the half A dump switch
Csca TOPA VSS {46f*cscale}
Cscb TOPB VSS {46f*cscale}

* X carries about 30 mV pp at 2 f_ref, small enough for the pair, and keeps the loop's second pole
* above its unity gain.
Cx X VSS {0.5p*cscale}

* VDD/2 reference
* Equal capacitors to both rails hold VR at VDD/2 for fast supply steps as well.
Rtop VDD VR {400k*rscale}
Rbot VR VSS {400k*rscale}
Cvrt VR VDD {0.25p*cscale}
Cvrb VR VSS {0.25p*cscale}

* amplifier forcing X = VR
Ntail1 TAIL G1 TAILS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ an eighth of the sink, so the tail follows the output current
Ntail2 TAILS G1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ stacked like the sink
Npairx1 DX X PX VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ lvt leaves the tail headroom at VDD/2 input
Npairx2 PX X TAIL VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ stacked, the gain holds the offset's change with VDD to a fraction of a mV
Npairr1 G1 VR PR VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matched to the X side
Npairr2 PR VR TAIL VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matched to the X side
Nloadx1 DX DX LX VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load, stacked like the pair
Nloadx2 LX DX VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
Nloadr1 G1 DX LR VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
Nloadr2 LR DX VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ mirror load
* Ccomp sets the loop's dominant pole and filters the ripple on X to a few tens of uV on G1.
Ccomp G1 VSS {3p*cscale}

* current sink and output mirror
Nsink1 X VR XS VSS nmos_slvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ cascode at VR, so the sink and the output see one drain voltage whatever IBCHG sits at
Nsink2 XS G1 XSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ sinks the switched-capacitor current, stacked for low DIBL
Nsink3 XSS G1 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ stacked with Nsink2
Nout1 IBCHG VR OUTS VSS nmos_slvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ cascode like Nsink1, slvt leaves the stack 0.15 V
Nout2 OUTS G1 OUTSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ twice the sink
Nout3 OUTSS G1 VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ stacked with Nout2
Ng1off G1 ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ no output when disabled

* start-up
* G1 starts at VSS with no tail current. The follower lifts G1 until the sense replica carries a fifth
* (ss) to two fifths (ff) of its final current, which leaves a factor of 2.4 or more against sense
* mismatch. KICK then falls with the remaining error and boosts the tail, which would otherwise slew the
* last 20 to 70 mV at a fraction of its final current. In operation KICK rests below 60 mV and the boost
* is off.
Nhdr KHDR ENB VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ cuts the start-up resistor when disabled
Rkick KHDR KICK {500k*rscale}
Nsense1 KICK G1 KS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ a quarter of the sink, 4 fins in all for about 13 mV of threshold mismatch
Nsense2 KS G1 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ stacked like the sink
Nkickoff KICK ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ no kick when disabled
Nkbp KB KICK VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ squares the release
Nkbn KB KICK VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ squares the release
Nkdp KD KB VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ full-swing gate for the follower
Nkdn KD KB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ full-swing gate for the follower
Nlift VDD KD G1 VSS nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ follower, lifts Ccomp in tens of nanoseconds and is off in operation
Nboost TAIL KICK VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ several uA of tail while KICK is up, under 1 nA with KICK at rest

* wiring
CWENB ENB VSS {cwire}
CWREFG REFG VSS {cwire}
CWGATEX GATEX VSS {cwire}
CWREFGB REFGB VSS {cwire}
CWNOR1X NOR1X VSS {cwire}
CWNOR2X NOR2X VSS {cwire}
CWPH1 PH1 VSS {cwire}
CWPH2 PH2 VSS {cwire}
CWPH1B PH1B VSS {cwire}
CWPH2B PH2B VSS {cwire}
CWPH1N PH1N VSS {cwire}
CWPH2N PH2N VSS {cwire}
CWTOPA TOPA VSS {cwire}
CWTOPB TOPB VSS {cwire}
CWX X VSS {cwire}
CWXS XS VSS {cwire}
CWXSS XSS VSS {cwire}
CWVR VR VSS {cwire}
CWKHDR KHDR VSS {cwire}
CWTAIL TAIL VSS {cwire}
CWTAILS TAILS VSS {cwire}
CWDX DX VSS {cwire}
CWPX PX VSS {cwire}
CWPR PR VSS {cwire}
CWLX LX VSS {cwire}
CWLR LR VSS {cwire}
CWG1 G1 VSS {cwire}
CWOUTS OUTS VSS {cwire}
CWOUTSS OUTSS VSS {cwire}
CWKICK KICK VSS {cwire}
CWKS KS VSS {cwire}
CWKB KB VSS {cwire}
CWKD KD VSS {cwire}
CWIBCHG IBCHG VSS {cwire}
.ends
