* comparator: PMOS-input StrongARM latch, NOR SR latch and strobe buffer
.subckt comparator INP INN SA_CLK EN HG SA_Q VDDA VSS

* STROBE BUFFER, CKN LOW EVALUATES
XB1P CK1  SA_CLK VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ small first stage: about 2 fF on the sequencer's buffer
XB1N CK1  SA_CLK VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2P CK2  CK1    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  $ fan-out of about 2.5 per stage
XB2N CK2  CK1    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XB3P CKN  CK2    VDDA VDDA sg13_lv_pmos w=4u   l=0.13u ng=2  $ drives the tail gate and four resets (about 25 fF), sub-100 ps edge
XB3N CKN  CK2    VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=2  $ the falling CKN edge starts the decision

* STRONGARM CORE
* Upside down, with a PMOS pair and the outputs reset low, so a NOR latch holds between strobes.
XMT  T    CKN  VDDA VDDA sg13_lv_pmos w=16u  l=0.13u ng=8  $ tail switch: deep triode, drop <= 50 mV at the peak pair current
XMP1 D1   INP  T    VDDA sg13_lv_pmos w=4u   l=0.2u  ng=2  $ input pair: wide for gm at low Vsg, short for a small Cgs on SN
XMP2 D2   INN  T    VDDA sg13_lv_pmos w=4u   l=0.2u  ng=2  $ the same device on PG (matched pair)
* kick-back cancellation
* Each device is inverted while CKN is high and releases its channel charge onto its gate as
* CKN falls, against the charge that T and D1/D2 push into the inputs. At the pair's 0.2 um the
* cancellation fell short at ff_hot and overshot at ss_cold (offset -4.5 to +2.4 mV); at 0.25 um
* the channel share of its charge follows the pair's kick over the corners. The width came from
* a bisection of the offset with SN's impedance at each corner.
XMK1 CKN  INP  CKN  VDDA sg13_lv_pmos w=1.58u l=0.25u ng=2  $ canceller on SN
XMK2 CKN  INN  CKN  VDDA sg13_lv_pmos w=1.58u l=0.25u ng=2  $ the same on PG, keeps both inputs alike
* regeneration and resets
XMP3 ON   OP   D1   VDDA sg13_lv_pmos w=2u   l=0.13u ng=2  $ cross-coupled PMOS: regeneration, passes D1 to ON; two fingers for ABBA
XMP4 OP   ON   D2   VDDA sg13_lv_pmos w=2u   l=0.13u ng=2
XMN3 ON   OP   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=2  $ cross-coupled NMOS: completes the latch, full swing
XMN4 OP   ON   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=2
XMR1 ON   CKN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ reset: outputs low while SA_CLK is low
XMR2 OP   CKN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3 D1   CKN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ reset: D nodes low too, no memory of the last decision
XMR4 D2   CKN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR SR LATCH, S = OP, R = ON
XL1PA L1A  ON   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ series PMOS of NOR Q
XL1PB Q    QB   L1A  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XL1NA Q    ON   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XL1NB Q    QB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2PA L2A  OP   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ series PMOS of NOR QB
XL2PB QB   Q    L2A  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XL2NA QB   OP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2NB QB   Q    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
* dummy inverter on Q, the same load as SA_Q's NOR puts on QB
XQP  QD   Q    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  $ dummy inverter, output unused
XQN  QD   Q    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* OUTPUT STAGE, LOW WHILE EN IS LOW
* SA_Q = NOR(QB, ENB) drives the sequencer's VDDD input, so it must sit at a rail whenever the
* bias is off. The header gate HG then holds it at VSS while VDDA decays through leakage.
XE1P ENB  EN   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ EN inverter, minimum
XE1N ENB  EN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XOE  OA   ENB  VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  $ series enable, as wide as the output PMOS
XOP  SA_Q QB   OA   VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  $ drives the sequencer's input buffer and the wire
XON  SA_Q QB   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XOF  SA_Q ENB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ forces SA_Q low while EN is low
XHQ  SA_Q HG   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ hold while the header is off; gate on VDD

.ends comparator
