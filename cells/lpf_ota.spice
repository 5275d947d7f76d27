* ------------------------------------------------------------------
* lpf_ota.spice   two-stage class-AB integrator OTA
* ------------------------------------------------------------------

* Every branch is a ratio of the IB current, so the three instances
* differ only in the current drawn from IB. Miller capacitors return to
* the output gates through triode nulling resistors. Returned to the
* cascode sources instead, they left a pole pair near 6 MHz with a damping
* factor of about 0.03, and the filter rang at the rails.

.subckt lpf_ota VDD VSS INP INM OUT IB

* ------------------------------------------------------------------
* PMOS references
* ------------------------------------------------------------------
xpref    IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4     $ diode for the IB current, unit of every PMOS mirror
xptail   tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=44 m=44   $ 11x IB, input gm for the OTA 3 crossover
xptopl   pleft IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4     $ 1x IB, the fold and class-AB current
xptopr   gp    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4     $ matches ptopl
xpstack  vabn  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=2 m=2     $ feeds the NMOS stack, equal to one class-AB device
xpcasn   vcasn IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58                 $ feeds the NMOS cascode bias

* ------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------
* INM drives the side that sets the sink gates, so INP is non-inverting.
xpinm    foldl INM   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    ad=11.6   as=11.6   pd=80.58  ps=80.58  mult=20 m=20   $ lvt for 0.2 V input, 800 um2 for flicker and offset
xpinp    foldr INP   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    ad=11.6   as=11.6   pd=80.58  ps=80.58  mult=20 m=20   $ matches pinm

* ------------------------------------------------------------------
* Folded summing stage
* ------------------------------------------------------------------
xnsinkl  foldl gsink degl  VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=6 m=6      $ lvt for headroom above the degeneration drop
xnsinkr  foldr gsink degr  VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=6 m=6      $ matches nsinkl
xrdegl   degl  VSS   VSS        sky130_fd_pr__res_high_po   w=1.41 l=50                                                       $ about 10 kohm, sets the sink noise to 4kT/R
xrdegr   degr  VSS   VSS        sky130_fd_pr__res_high_po   w=1.41 l=50                                                       $ matches rdegl
xncasl   gsink vcasn foldl VSS  sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=2 m=2      $ wide for gm at the folding node
xncasr   gn    vcasn foldr VSS  sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=2 m=2      $ matches ncasl

* ------------------------------------------------------------------
* Class-AB control
* ------------------------------------------------------------------
xpab     gn    vabp  gp    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58                  $ carries half the ptopr current, matches pstkab
xnab     gp    vabn  gn    VSS  sky130_fd_pr__nfet_01v8    w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                   $ carries half the ptopr current, matches nstkab

* The left branch carries a copy of the pair, so ptopl and ptopr see
* nearly the same drain voltage and the systematic offset stays small.
xpabl    gsink vabp  pleft VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2     $ two pab units, since it carries nearly all of ptopl
xnabl    pleft vabn  gsink VSS  sky130_fd_pr__nfet_01v8    w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                   $ matches nab

* NMOS stack
xnstkab  vabn  vabn  nstk  VSS  sky130_fd_pr__nfet_01v8    w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                   $ replica of nab
xnstkout nstk  nstk  VSS   VSS  sky130_fd_pr__nfet_01v8    w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=3 m=3      $ replica of nout at 3/40 size

* PMOS stack
xpstkout pstk  pstk  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87   as=0.87   pd=6.58   ps=6.58   mult=6 m=6     $ replica of pout at 3/40 size
xpstkab  vabp  vabp  pstk  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58                  $ replica of pab
xnstksink vabp  nstk  VSS   VSS  sky130_fd_pr__nfet_01v8    w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2     $ same current as the NMOS stack

* ------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------
xncasbias vcasn vcasn VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  $ narrow diode, sets the folding nodes near 0.3 V

* ------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------
* At L = 0.5 the PMOS gate sat 0.15 V below VDD at ff_hot, the top
* source ptopr left saturation and the gain fell to 64 dB. L = 1 adds
* about 0.1 V of gate drive at the same current.
xpout    OUT   gp    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87   as=0.87   pd=6.58   ps=6.58   mult=80 m=80   $ 12 uA quiescent, gm for the second pole above 1.3 MHz at 50 pF
xnout    OUT   gn    VSS   VSS  sky130_fd_pr__nfet_01v8    w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=40 m=40    $ 12 uA quiescent, Vdsat for 0.25 V headroom

* ------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------
* Bottom plates (c1, metal 3) go to OUT, which the output stage drives.
xccn     ccn   OUT   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=220 m=220 $ 22.5 pF, half of the 45 pF set by the sampled noise at ff_hot
xccp     ccp   OUT   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=220 m=220 $ 22.5 pF, other half
xrzn     gn    VDD   ccn   VSS  sky130_fd_pr__nfet_01v8    w=0.8  l=0.8  ad=0.232  as=0.232  pd=2.18   ps=2.18   mult=2 m=2      $ triode, about 5 kohm, zero above the second pole
xrzp     gp    VSS   ccp   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.6  ad=0.348  as=0.348  pd=3.78   ps=3.78   mult=2 m=2     $ triode, about 4 kohm; lvt, because a standard one is nearly off at ss_cold

* MIM bottom-plate estimate
cbp      OUT   VSS   2.2496p $ 5% of xccn and xccp

* ------------------------------------------------------------------
* Bias decoupling
* ------------------------------------------------------------------
* Undecoupled, these high-impedance gates carried the signal from one
* side of the folded stage to the other, and the loop gain rose again
* to +19 dB at 4 MHz.
xdcasn   VSS   vcasn VSS   VSS  sky130_fd_pr__nfet_01v8    w=8    l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4      $ 2 pF gate capacitance, inverted at 1.0 V
xdabn    VSS   vabn  VSS   VSS  sky130_fd_pr__nfet_01v8    w=8    l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4      $ 2 pF, inverted at 1.4 V
xdabp    VDD   vabp  VDD   VDD  sky130_fd_pr__pfet_01v8    w=8    l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4      $ 2 pF, inverted at 1.0 V below VDD

* Wire load estimate
cwgp     gp    VSS   20f
cwgn     gn    VSS   20f
cwout    OUT   VSS   50f

.ends lpf_ota
