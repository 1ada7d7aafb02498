* ---------------------------------------------------------------------------
* qc_buffer.spice: VREF buffer with gain, regulated-cascode compensation
* ---------------------------------------------------------------------------

* The amplifier is its own subcircuit with INN brought out, so the loop-gain
* testbench can open the feedback on these same devices.
.subckt qc_buffer_amp VDD VSS INP INN OUT IB

* ---- bias mirror -------------------------------------------------------------
xmb    IB     IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit, gm/ID 12 at 1 uA, VDSAT 0.13 V

* tail, 4 units
xmt1   tail   IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ gm/ID 12, saturated at INP 1.16 V in every corner, 66 mV spare at ss, -40 C
xmt2   tail   IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xmt3   tail   IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xmt4   tail   IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58

* output sink, 20 units
xms1   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ gm/ID 12, 20 uA, with the divider's 5 uA sets the output stage current
xms2   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms3   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms4   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms5   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms6   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms7   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms8   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms9   OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms10  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms11  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms12  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms13  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms14  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms15  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms16  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms17  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms18  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms19  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58
xms20  OUT    IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58

* boost bias
xmn    pbias  IB     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=4       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 uA into the PMOS unit of the boost loads
xpb    pbias  pbias  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ same unit as each boost load and the release source

* ---- input pair --------------------------------------------------------------
xm1    s1     INN    tail  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=64  l=8  nf=4 ad=9.28  as=13.92 pd=65.16  ps=97.74  $ W 64 in 4 fingers of 16, gm/ID 17, 512 um2, offset stays as tilt after trim
xm2    s2     INP    tail  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=64  l=8  nf=4 ad=9.28  as=13.92 pd=65.16  ps=97.74

* ---- regulated cascodes ------------------------------------------------------
* The same on both sides, so both pair drains sit at a boost device's VGS.
xmc1   diode  b1     s1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5     ad=2.32  as=2.32  pd=16.58  ps=16.58  $ gm/ID 15 to 25 at 2 uA, 0.55 V above VDSAT at ss, -40 C, 3.0 V with 10 uA drawn
xmc2   x      b2     s2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5     ad=2.32  as=2.32  pd=16.58  ps=16.58
xmg1   b1     s1     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 uA, 51 to 54 dB, VGS 0.81 V at ff, 125 C leaves the pair 0.35 V above VDSAT
xmg2   b2     s2     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2       ad=1.16  as=1.16  pd=8.58   ps=8.58

* boost loads, 2 units a side
xpl1   b1     pbias  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 uA a side
xpl2   b1     pbias  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8       ad=1.16  as=1.16  pd=8.58   ps=8.58
xpl3   b2     pbias  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8       ad=1.16  as=1.16  pd=8.58   ps=8.58
xpl4   b2     pbias  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8       ad=1.16  as=1.16  pd=8.58   ps=8.58

* The input side's boost is slowed, since only its DC level matters there.
xcb    b1     VSS          sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 0.15 pF

* ---- mirror load -------------------------------------------------------------
* 2 units a side
xml1   diode  diode  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=12      ad=4.64  as=4.64  pd=32.58  ps=32.58  $ gm/ID 9.4, 4x the first area, same W/L as the output units
xml2   diode  diode  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=12      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmr1   x      diode  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=12      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmr2   x      diode  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=12      ad=4.64  as=4.64  pd=32.58  ps=32.58

* ---- output stage ------------------------------------------------------------
* Same W/L as the load. The divider's 5 uA runs these units 25 % denser than
* the load, which costs 40 uV of systematic input offset, and keeps 15 uA in
* them with 10 uA pushed into OUT.
xmo1   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58  $ gm/ID 8.4, gm 214 uS at 25 uA puts the output pole near 3.4 MHz
xmo2   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo3   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo4   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo5   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo6   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo7   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo8   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo9   OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo10  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo11  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo12  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo13  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo14  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo15  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo16  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo17  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo18  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo19  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58
xmo20  OUT    x      VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=6       ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- compensation ------------------------------------------------------------
* Cc returns through the output-side cascode, so x carries only a small Miller
* capacitor to OUT and follows VDD. The series R-C from x to VDD and xcm damp the
* pole pair of x and OUT, which otherwise sustains a limit cycle whenever the
* boost amplifiers saturate. xcm also keeps the output-side boost loop stable
* into 1 pF, and costs about 7 dB of rejection at 100 kHz.
xrz    s2     zero   VSS   sky130_fd_pr__res_high_po w=1.41 l=30  $ 7.2 kOhm, zero of Cc at 2.8 MHz, below the boost loop's crossover
xcc    zero   OUT          sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1   $ 8 pF, crossover 0.4 to 0.75 MHz
xrv    x      xv     VSS   sky130_fd_pr__res_high_po w=1.41 l=129  $ 30 kOhm
xcv    xv     VDD          sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85   $ 5 pF
xcm    x      OUT          sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   $ 0.5 pF

* ---- start-up and supply recovery -------------------------------------------
* x is held at VDD until the bias flows: run starts on its capacitor at VSS and
* the first bias current lifts it to VDD, after which xpk carries nothing.
xpk    run    pbias  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ release source
xmh    x      run    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1   l=1       ad=0.29  as=0.29  pd=2.58   ps=2.58   $ output gate hold
xch    run    VSS          sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9   $ 0.1 pF

* When VDD falls below the cascode's headroom, x is driven near VSS and b2
* rises to VDD. xmq then connects the diode xpd to x, which limits the output
* device's VSG to that of about 40 uA, so OUT is not overdriven as VDD returns.
* In regulation b2 stays below x + VT and xmq is off.
xmq    dq     b2     x     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=1       ad=1.16  as=1.16  pd=8.58   ps=8.58   $ VGS at most 0.53 V in regulation (ss, -40 C, 10 uA drawn)
xpd    dq     dq     VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=6       ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 2 output units' W, 4 uA here sets about 40 uA in the output

* ---- wire load estimate ------------------------------------------------------
cw1    tail   VSS   30f
cw2    diode  VSS   30f
cw3    x      VSS   50f
cw4    IB     VSS   50f
cw5    s1     VSS   20f
cw6    s2     VSS   20f
cw7    b1     VSS   20f
cw8    b2     VSS   20f
cw9    pbias  VSS   20f
.ends qc_buffer_amp

* ---- feedback divider --------------------------------------------------------
* One strip above FB and n below give G = 1 + 1/n exactly, whatever the sheet
* resistance. To move G, add or remove a strip below FB and renumber the chain.
.subckt qc_buffer_divider OUT FB VSS
xrf    OUT    FB     VSS   sky130_fd_pr__res_high_po w=1.41 l=66  $ RF, 15.5 kOhm, 4.7 uA through the chain at 1.24 V
xrg1   FB     g1     VSS   sky130_fd_pr__res_high_po w=1.41 l=66  $ RG, the units below FB
xrg2   g1     g2     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg3   g2     g3     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg4   g3     g4     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg5   g4     g5     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg6   g5     g6     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg7   g6     g7     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg8   g7     g8     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg9   g8     g9     VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg10  g9     g10    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg11  g10    g11    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg12  g11    g12    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg13  g12    g13    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg14  g13    g14    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg15  g14    g15    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
xrg16  g15    VSS    VSS   sky130_fd_pr__res_high_po w=1.41 l=66
.ends qc_buffer_divider

* ---- input filter --------------------------------------------------------------
* REF's own 215 kOhm adds to the 1 MOhm, so the corner is near 27 kHz at tt.
* The capacitor stays at 5 pF or less, because its time constant counts
* 4.6 times in every start-up figure.
.subckt qc_buffer_filter IN OUT VSS
xrf1   IN     f1     VSS   sky130_fd_pr__res_high_po w=0.69 l=211  $ ten strips, 1.0 MOhm at tt, 27 C
xrf2   f1     f2     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf3   f2     f3     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf4   f3     f4     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf5   f4     f5     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf6   f5     f6     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf7   f6     f7     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf8   f7     f8     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf9   f8     f9     VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xrf10  f9     OUT    VSS   sky130_fd_pr__res_high_po w=0.69 l=211
xcf    OUT    VSS          sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5  $ 4.9 pF at tt
.ends qc_buffer_filter

* ---- non-inverting buffer, OUT = G V(INP) -------------------------------------
.subckt qc_buffer VDD VSS INP OUT IB
xfilt  INP INF VSS qc_buffer_filter
xamp   VDD VSS INF FB  OUT IB qc_buffer_amp
xdiv   OUT FB  VSS qc_buffer_divider
cwfb   FB  VSS 20f
cwinf  INF VSS 20f
.ends qc_buffer
