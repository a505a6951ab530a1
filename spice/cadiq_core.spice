* ------------------------------------------------------------------------------------------
* cadiq_core.spice: I and Q complementary LC cores with split tails
* ------------------------------------------------------------------------------------------

.subckt cadiq_core VDD VSS ENB VC PBC NBF TIP TIN TQP TQN

* =========================== enable ========================================================
* ENB low runs the cores. EN drives the NMOS footers, ENB the tail switches and the holds.
XMENP  EN   ENB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENN  EN   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* =========================== varactor bias =================================================
* Two taps, shared by I and Q, spread the varactors' C-V step over the Vc range. VB1 feeds the
* large slice and sits between VC and VREF, a PMOS diode below VDD that follows the varactor's
* own threshold over corners. VB2 feeds the small slice and sits between VC and VDD. Both keep a
* positive floor at Vc = 0 V. VC carries under 1 uA.
* Each tap is compensated like a probe attenuator, R1 C1 = R2 (C2 + gates), so its ratio holds
* from DC to beyond 1 MHz and VC reaches the gates without a pole. C2 is the gates themselves,
* whose capacitance falls as Vc rises, so each MIM is set to centre the ratio's error over the
* Vc range, CV2 with 3 % more for the drawn wiring on VB2. The capacitors also shunt the
* megaohm resistors' noise at 1 MHz.
XMRF   VREF VREF VDD  VDD  sky130_fd_pr__pfet_01v8     w=40   l=1    nf=4  ad=5.8  as=8.7  pd=41.16 ps=61.74
* One fifth of a bias unit, 10 uA
XMRS0  VREF NBF  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.8  l=0.5  nf=1  ad=0.232 as=0.232 pd=2.18 ps=2.18
* VB1 = 0.49 Vc + 0.51 VREF
XRC1   VC   VB1  VSS  sky130_fd_pr__res_high_po    w=0.35 l=1075
XRR1   VB1  VREF VSS  sky130_fd_pr__res_high_po    w=0.35 l=1032
XCV1   VC   VB1       sky130_fd_pr__cap_mim_m3_1   w=114.2 l=114.2
* VB2 = 0.78 Vc + 0.22 VDD
XRC2   VC   VB2  VSS  sky130_fd_pr__res_high_po    w=0.35 l=1075
XRD2   VB2  VDD  VSS  sky130_fd_pr__res_high_po    w=0.35 l=3817
XCV2   VC   VB2       sky130_fd_pr__cap_mim_m3_1   w=109.6 l=109.6

* =========================== feedback source ===============================================
* One low-pass, transconductor and diode drive both feedback tails, so that a mismatch here
* moves the I and Q currents together and not apart. The tank's R_p is lowest at the bottom of
* the band (design notes 1.13), so the feedback current is one unit less what the transconductor
* takes: K_I = 0.4 up to Vc = 0.5 V, falling to 0.22 from 1 V up.
* Low-pass on Vc, 1 Mohm and 5 pF
XRLP   VC   VCF  VSS  sky130_fd_pr__res_high_po    w=0.35 l=1077
XCLP   VCF  VSS       sky130_fd_pr__cap_mim_m3_1   w=49.8 l=49.8
* Transconductor: LVT so that it turns on near Vc = 0.45 V, 11 kohm degeneration so that it takes
* half a unit within 0.5 V; the sink clamps it there, so the top of the band keeps K_I = 0.22
XMGM   PX   VCF  GS   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
XRGM   GS   GC   VSS  sky130_fd_pr__res_high_po    w=0.35 l=2
XMCL   GC   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 PMOS mirror returns the transconductor's current to PG, against one fixed unit. Wide, so
* that the transconductor keeps its drain headroom at ss_cold
XMPX   PX   PX   VDD  VDD  sky130_fd_pr__pfet_01v8     w=20   l=1    nf=4  ad=2.9  as=4.35 pd=21.5  ps=32.3
XMPM   PG   PX   VDD  VDD  sky130_fd_pr__pfet_01v8     w=20   l=1    nf=4  ad=2.9  as=4.35 pd=21.5  ps=32.3
* Fixed unit, as the reference diode: the feedback diode carries it less the mirrored current
XMFU   PG   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* Feedback diode, one eighth of each feedback tail, with a replica of a tail switch
XMDB   SD   PG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=100  l=1    nf=10 ad=14.5 as=17.4 pd=116.9 ps=140.3
XMSD   PG   VSS  SD   VDD  sky130_fd_pr__pfet_01v8     w=10   l=0.15 nf=2  ad=1.45  as=2.9  pd=10.58 ps=21.16

* =========================== tail gate filters =============================================
* The bias lines' noise at 1 MHz reaches the tank common mode through the tail currents, and the
* gates follow the common mode through their coupling MIMs. The tail gates therefore sit behind
* 1 Mohm against their own 14 pF and a MIM, a corner near 8 kHz, which settles in about 20 us.
* A bypass ties them to their diodes whenever the macro is disabled, so that they are settled
* from power-up on, and for about 40 ns at tt after the enable edge, which kicks them through
* the tails' gate capacitance, and then lets go.
XRFP   PBC  PBCF VSS  sky130_fd_pr__res_high_po    w=0.35 l=1075
XCFP   PBCF VDD       sky130_fd_pr__cap_mim_m3_1   w=50   l=50
XRFB   PG   PGF  VSS  sky130_fd_pr__res_high_po    w=0.35 l=1075
XCFB   PGF  VDD       sky130_fd_pr__cap_mim_m3_1   w=50   l=50
XMBPN  PBC  FS   PBCF VSS  sky130_fd_pr__nfet_01v8     w=20   l=0.15 nf=4  ad=2.9  as=4.35 pd=21.5 ps=32.3
XMBPP  PBC  FSB  PBCF VDD  sky130_fd_pr__pfet_01v8     w=20   l=0.15 nf=4  ad=2.9  as=4.35 pd=21.5 ps=32.3
XMBBN  PG   FS   PGF  VSS  sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
XMBBP  PG   FSB  PGF  VDD  sky130_fd_pr__pfet_01v8     w=10   l=0.15 nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
* The tails leave triode at the enable edge and pull their gates down by about 0.9 pC. EN lifts
* them back through these MIMs, so the bypass has only the remainder to restore.
XCKP   EN   PBCF      sky130_fd_pr__cap_mim_m3_1   w=15.8 l=15.8
XCKB   EN   PGF       sky130_fd_pr__cap_mim_m3_1   w=11.2 l=11.2

* Bypass timer: FS is high until EN, delayed by 38 kohm against its own 1 pF MIM, crosses the
* first inverter's threshold, near 40 ns after the enable edge at tt. The MIM is ten times the
* drawn wiring on END, so the schematic and the drawn core release together.
XRTD   EN   END  VSS  sky130_fd_pr__res_high_po    w=0.35 l=38
XCTD   END  VSS       sky130_fd_pr__cap_mim_m3_1   w=22.4 l=22.4
XMT1P  ENDB END  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1N  ENDB END  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2P  FSB  ENDB VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N  FSB  ENDB VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3P  FS   FSB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3N  FS   FSB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------------------
* I core: tank capacitors, cross pairs, coupling pair and split tail
* ------------------------------------------------------------------------------------------
* The two cores are written out flat, so that their inner nets (XCI_VG1P and the like) keep
* the same names in the schematic and in the flat extraction of the drawn core.
* =========================== tank ==========================================================
* Fixed MIM across the tank, 0.19 pF differential, centres the drawn core's band between the corners
XCT_I     TIP       TIN       sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* Varactors: inversion-mode PMOS, S/D/well on VDD, each slice AC-coupled through a MIM 1.3 times
* its Cmax, so the gate sees most of the node swing. Fingers of 4 um, contacted at both ends,
* keep the poly gate's Q above 100 at 2.5 GHz.
* Slice 1, 880 um in two halves, since the kit's bins stop at W = 1010
XCC1P_I   TIP       XCI_VG1P  sky130_fd_pr__cap_mim_m3_1 w=47.5 l=47.5
XCC1N_I   TIN       XCI_VG1N  sky130_fd_pr__cap_mim_m3_1 w=47.5 l=47.5
XMV1P1_I  VDD       XCI_VG1P  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMV1P2_I  VDD       XCI_VG1P  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMV1N1_I  VDD       XCI_VG1N  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMV1N2_I  VDD       XCI_VG1N  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
* Slice 2, 240 um
XCC2P_I   TIP       XCI_VG2P  sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCC2N_I   TIN       XCI_VG2N  sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XMV2P_I   VDD       XCI_VG2P  VDD       VDD       sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266.0
XMV2N_I   VDD       XCI_VG2N  VDD       VDD       sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266.0
* Gate bias from the taps; each pair meets at its tap, a virtual ground at the fundamental. The
* resistors are small, so each gate's pole lies above 10 MHz and their noise stays near 6 nV/rtHz.
XRG1P_I   XCI_VG1P  VB1       VSS       sky130_fd_pr__res_high_po w=1.41 l=7.5
XRG1N_I   XCI_VG1N  VB1       VSS       sky130_fd_pr__res_high_po w=1.41 l=7.5
* The small slice's gates ride near VDD at the top of Vc, so their resistors sit in an n-well on VDD
XRG2P_I   XCI_VG2P  VB2       VDD       sky130_fd_pr__res_high_po w=0.69 l=12
XRG2N_I   XCI_VG2N  VB2       VDD       sky130_fd_pr__res_high_po w=0.69 l=12

* =========================== NMOS cross pair and coupling ==================================
XMNP_I    TIP       TIN       XCI_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
XMNN_I    TIN       TIP       XCI_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
* k = 30/30. The series resistors lag the injection against Cgs so one sequence wins. They are
* wide, because a res_high_po head mismatches by 6 % / sqrt(w) and shifts the I and Q lags apart.
XMKP_I    TIP       XCI_GKP   XCI_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMKN_I    TIN       XCI_GKN   XCI_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRKP_I    TQP       XCI_GKP   VSS       sky130_fd_pr__res_high_po w=1.41 l=6
XRKN_I    TQN       XCI_GKN   VSS       sky130_fd_pr__res_high_po w=1.41 l=6
* Footer: opens the NMOS sources while disabled, so the held tank draws no current
XMFT_I    XCI_NS    EN        VSS       VSS       sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* =========================== PMOS cross pair ===============================================
* Own n-well on the tail node
XMPP_I    TIP       TIN       XCI_TL    XCI_TL    sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMPN_I    TIN       TIP       XCI_TL    XCI_TL    sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* =========================== split tail ====================================================
* The enable switches sit on the drain side, so the tail sources stay on VDD. The tails still
* leave triode at the enable edge and kick their gates, which the timed bypass restores.
* Fixed tail: 5 times the bias diode, 1.0 mA. L = 1 um, since the I and Q tail currents'
* mismatch sets their swing ratio, which the varactors turn into quadrature error at the Vc ends.
XMTF_I    XCI_DF    PBCF      VDD       VDD       sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
XMSF_I    XCI_TL    ENB       XCI_DF    VDD       sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* Feedback tail, sized like the fixed one: 8 times its diode, 0.4 mA at K_I = 0.4
XMTB_I    XCI_DB    PGF       VDD       VDD       sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
XMSB_I    XCI_TL    ENB       XCI_DB    VDD       sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* =========================== hold while disabled ===========================================
* The tank nodes sit at a replica of their running common mode while disabled, so the enable
* edge does not kick the varactor gates off bias through the coupling MIMs. The gates' common
* mode can only recover through the divider, in microseconds. The replica's current density
* is set so that it matches the oscillating core's common mode (0.58 V at tt), which lies below
* the quiescent V_GS.
XMRS_I    XCI_RP    PBCF      VDD       VDD       sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMRD_I    XCI_RP    XCI_RP    VSS       VSS       sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* Weak holds (tens of kohm), so they neither load the tank nor swallow the start-up seed
XMHP_I    TIP       ENB       XCI_RP    VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN_I    TIN       ENB       XCI_RP    VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------------------
* Q core: the I core again, coupled from the inverted I tank, so I leads Q
* ------------------------------------------------------------------------------------------
* =========================== tank ==========================================================
XCT_Q     TQP       TQN       sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

XCC1P_Q   TQP       XCQ_VG1P  sky130_fd_pr__cap_mim_m3_1 w=47.5 l=47.5
XCC1N_Q   TQN       XCQ_VG1N  sky130_fd_pr__cap_mim_m3_1 w=47.5 l=47.5
XMV1P1_Q  VDD       XCQ_VG1P  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMV1P2_Q  VDD       XCQ_VG1P  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMV1N1_Q  VDD       XCQ_VG1N  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMV1N2_Q  VDD       XCQ_VG1N  VDD       VDD       sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XCC2P_Q   TQP       XCQ_VG2P  sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCC2N_Q   TQN       XCQ_VG2N  sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XMV2P_Q   VDD       XCQ_VG2P  VDD       VDD       sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266.0
XMV2N_Q   VDD       XCQ_VG2N  VDD       VDD       sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266.0
XRG1P_Q   XCQ_VG1P  VB1       VSS       sky130_fd_pr__res_high_po w=1.41 l=7.5
XRG1N_Q   XCQ_VG1N  VB1       VSS       sky130_fd_pr__res_high_po w=1.41 l=7.5
XRG2P_Q   XCQ_VG2P  VB2       VDD       sky130_fd_pr__res_high_po w=0.69 l=12
XRG2N_Q   XCQ_VG2N  VB2       VDD       sky130_fd_pr__res_high_po w=0.69 l=12

* =========================== NMOS cross pair and coupling ==================================
XMNP_Q    TQP       TQN       XCQ_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
XMNN_Q    TQN       TQP       XCQ_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
XMKP_Q    TQP       XCQ_GKP   XCQ_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMKN_Q    TQN       XCQ_GKN   XCQ_NS    VSS       sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRKP_Q    TIN       XCQ_GKP   VSS       sky130_fd_pr__res_high_po w=1.41 l=6
XRKN_Q    TIP       XCQ_GKN   VSS       sky130_fd_pr__res_high_po w=1.41 l=6
XMFT_Q    XCQ_NS    EN        VSS       VSS       sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* =========================== PMOS cross pair ===============================================
XMPP_Q    TQP       TQN       XCQ_TL    XCQ_TL    sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMPN_Q    TQN       TQP       XCQ_TL    XCQ_TL    sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* =========================== split tail ====================================================
XMTF_Q    XCQ_DF    PBCF      VDD       VDD       sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
XMSF_Q    XCQ_TL    ENB       XCQ_DF    VDD       sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMTB_Q    XCQ_DB    PGF       VDD       VDD       sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
XMSB_Q    XCQ_TL    ENB       XCQ_DB    VDD       sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* =========================== hold while disabled ===========================================
XMRS_Q    XCQ_RP    PBCF      VDD       VDD       sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMRD_Q    XCQ_RP    XCQ_RP    VSS       VSS       sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMHP_Q    TQP       ENB       XCQ_RP    VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN_Q    TQN       ENB       XCQ_RP    VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cadiq_core
