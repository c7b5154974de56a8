* Three-stage ring on the regulated supply
.subckt ring VREG VSS R0 R1 R2

* stages
* The 42 nm gates extrapolate the predictive models, which are fitted at 21 nm.
Np0 R1 R0 VREG VREG pmos_lvt nfin=8 l=42n m=84 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 2L for flicker, lvt widens the VREG tuning ratio
Nn0 R1 R0 VSS VSS nmos_slvt nfin=8 l=42n m=84 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 2L for flicker, 672 fins reach 5 GHz at VREG = 0.46 V
Np1 R2 R1 VREG VREG pmos_lvt nfin=8 l=42n m=84 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 2L for flicker, lvt widens the VREG tuning ratio
Nn1 R2 R1 VSS VSS nmos_slvt nfin=8 l=42n m=84 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 2L for flicker, 672 fins reach 5 GHz at VREG = 0.46 V
Np2 R0 R2 VREG VREG pmos_lvt nfin=8 l=42n m=84 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 2L for flicker, lvt widens the VREG tuning ratio
Nn2 R0 R2 VSS VSS nmos_slvt nfin=8 l=42n m=84 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 2L for flicker, 672 fins reach 5 GHz at VREG = 0.46 V

* node load
* MOS capacitors rather than fixed ones, because their value falls with VREG like the
* bank's steps and keeps the fine span above 14% at 0.35 V. The fins go into nfin with
* m held at 128 or less, because a larger m stopped transients started from the
* operating point.
Nload0 VSS R0 VSS VSS nmos_slvt nfin=60 m=120 asej=4.374e-14 adej=4.374e-14 psej=1.674e-06 pdej=1.674e-06 $ sets the FI step near 0.25 MHz at 5 GHz
Nload1 VSS R1 VSS VSS nmos_slvt nfin=60 m=120 asej=4.374e-14 adej=4.374e-14 psej=1.674e-06 pdej=1.674e-06 $ sets the FI step near 0.25 MHz at 5 GHz
Nload2 VSS R2 VSS VSS nmos_slvt nfin=60 m=120 asej=4.374e-14 adej=4.374e-14 psej=1.674e-06 pdej=1.674e-06 $ sets the FI step near 0.25 MHz at 5 GHz

C0 R0 VSS {cwire}
C1 R1 VSS {cwire}
C2 R2 VSS {cwire}
.ends
