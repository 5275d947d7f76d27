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
xptail   tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=30 m=30   $ 7.5x IB, input gm and the rising slew
xptopl   pleft IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=11 m=11   $ 2.75x IB, sets the falling slew
xptopr   gp    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=11 m=11   $ matches ptopl
xpstack  vabn  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=2 m=2     $ 0.5x IB, feeds the NMOS stack
xpcasn   vcasn IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58                 $ 0.25x IB, feeds the NMOS cascode bias
xpsnk    nsnk  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58                 $ 0.25x IB, feeds the PMOS stack sink reference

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
xncasl   gsink vcasn foldl VSS  sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4      $ carries the top current, wide for gm at the folding node
xncasr   gn    vcasn foldr VSS  sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4      $ matches ncasl

* ------------------------------------------------------------------
* Class-AB control
* ------------------------------------------------------------------
xpab     gn    vabp  gp    VDD  sky130_fd_pr__pfet_01v8_lvt w=4.4  l=2    ad=1.276  as=1.276  pd=9.38   ps=9.38   mult=5 m=5     $ half of ptopr, at the current density of pstkab
xnab     gp    vabn  gn    VSS  sky130_fd_pr__nfet_01v8    w=2.2  l=2    ad=0.638  as=0.638  pd=4.98   ps=4.98   mult=5 m=5      $ half of ptopr, at the current density of nstkab

* The left branch carries a copy of the pair, so ptopl and ptopr see
* nearly the same drain voltage and the systematic offset stays small.
xpabl    gsink vabp  pleft VDD  sky130_fd_pr__pfet_01v8_lvt w=4.4  l=2    ad=1.276  as=1.276  pd=9.38   ps=9.38   mult=10 m=10   $ twice pab, since it carries nearly all of ptopl
xnabl    pleft vabn  gsink VSS  sky130_fd_pr__nfet_01v8    w=2.2  l=2    ad=0.638  as=0.638  pd=4.98   ps=4.98   mult=5 m=5      $ matches nab

* NMOS stack
xnstkab  vabn  vabn  nstk  VSS  sky130_fd_pr__nfet_01v8    w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=2 m=2      $ replica of nab at its current density
xnstkout nstk  nstk  VSS   VSS  sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=4 m=4      $ replica of nout at 1/10 size

* PMOS stack
* The sink mirrors a long reference of its own. vabp sits about 0.16 V
* above VSS at ss_cold, which leaves no room for a cascoded copy of nstkout.
xpstkout pstk  pstk  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=2    ad=0.87   as=0.87   pd=6.58   ps=6.58   mult=4 m=4     $ replica of pout at 1/10 size
xpstkab  vabp  vabp  pstk  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2     $ replica of pab at its current density
xnsnkref nsnk  nsnk  VSS   VSS  sky130_fd_pr__nfet_01v8    w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ 0.25x IB reference of the PMOS stack sink
xnstksink vabp nsnk  VSS   VSS  sky130_fd_pr__nfet_01v8    w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2      $ 0.5x IB, so both stacks carry the same current

* ------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------
xncasbias vcasn vcasn VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  $ narrow diode, sets the folding nodes near 0.3 V

* ------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------
* At L = 0.5 the PMOS gate sat 0.15 V below VDD at ff_hot, the top
* source ptopr left saturation and the gain fell to 64 dB. At L = 2 the
* gate sits 0.31 V below VDD there.
* Both output devices run in weak inversion. Their drain voltage lowers
* their threshold against the diode replicas, so the quiescent current
* reads about 5.5x IB at tt and 6x IB at ff_hot.
* nout and its replica are long because at L = 0.5 the flicker noise
* of nout was the largest part of the sampled noise at ff_hot.
xpout    OUT   gp    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=2    ad=0.87   as=0.87   pd=6.58   ps=6.58   mult=40 m=40   $ 5x IB by the replica ratio, 10 uA in OTA 1
xnout    OUT   gn    VSS   VSS  sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=40 m=40    $ matches pout, weak inversion for 0.25 V headroom

* ------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------
* Bottom plates (c1, metal 3) go to OUT, which the output stage drives.
xccn     ccn   OUT   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=220 m=220 $ 22.5 pF, half of the 45 pF set by the sampled noise at ff_hot
xccp     ccp   OUT   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=220 m=220 $ 22.5 pF, other half
xrzn     gn    VDD   ccn   VSS  sky130_fd_pr__nfet_01v8    w=0.8  l=0.8  ad=0.232  as=0.232  pd=2.18   ps=2.18   mult=2 m=2      $ triode, about 5 kohm, zero above the second pole
xrzp     gp    VSS   ccp   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.6  ad=0.348  as=0.348  pd=3.78   ps=3.78   mult=2 m=2     $ triode, about 5 kohm at tt; lvt, because a standard one is nearly off at ss_cold

* MIM bottom-plate estimate
cbp      OUT   VSS   2.2496p $ 5% of xccn and xccp

* ------------------------------------------------------------------
* Bias decoupling
* ------------------------------------------------------------------
* Undecoupled, these high-impedance gates carried the signal from one
* side of the folded stage to the other, and the loop gain rose again
* to +19 dB at 4 MHz. The class-AB gates take 8 pF each, because at
* 2 pF the noise of their stacks still reached the output below 1 MHz.
xdcasn   VSS   vcasn VSS   VSS  sky130_fd_pr__nfet_01v8    w=8    l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=4 m=4      $ 2 pF gate capacitance, inverted at 1.0 V
xdabn    VSS   vabn  VSS   VSS  sky130_fd_pr__nfet_01v8    w=8    l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=16 m=16    $ 8 pF, inverted at 1.3 V
xdabp    VDD   vabp  VDD   VDD  sky130_fd_pr__pfet_01v8    w=8    l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  mult=16 m=16    $ 8 pF, inverted at 1.1 V below VDD

* Wire load estimate
cwgp     gp    VSS   20f
cwgn     gn    VSS   20f
cwout    OUT   VSS   50f

.ends lpf_ota
