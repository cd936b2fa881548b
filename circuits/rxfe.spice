* LUMPED INDUCTOR, Q = 10 AT 2.44 GHZ
* The kit has no inductor model; Lg and Ls sit off the drawn core as an ideal L with its series loss.
.subckt rxfe_inductor A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265*2.44e9*l/10}
.ends rxfe_inductor

* RECEIVER WITH ITS TEST PORTS
* For each channel (I, Q): OUT* are the OTA's own outputs and BB* the feedback side, so a bench can break
* either loop; CM* are the OTA's common-mode sense inputs; SW* are the switch outputs and IF* the TIA inputs,
* so a bench can meter the switch current. VG0 to VG270 bias one switch gate each, so a bench can hold any
* one switch on and the other three off; VG is the on-chip gate bias that rxfe ties them to. Each block has
* a supply port of its own (LNA, I and Q OTAs, bias, gate bias), so a bench can meter its current.
.subckt rxfe_core RFIN LO0 LO90 LO180 LO270
+ OUTIP OUTIN BBIP BBIN CMIP CMIN SWIP SWIN IFIP IFIN
+ OUTQP OUTQN BBQP BBQN CMQP CMQN SWQP SWQN IFQP IFQN
+ VG0 VG90 VG180 VG270 VG D0 D1 D2 D3 VDDL VDDI VDDQ VDDB VDDG VSS
Xlg RFIN in rxfe_inductor l=10n             ; tunes the drawn input at 2.44 GHz, 16 ohm of loss with Ls
Xls src VSS rxfe_inductor l=0.3n             ; degeneration, multiplied by the noise feedback
Xlna in src rf vb1 vb2 VDDL VSS lna
Xquad rf LO0 LO90 LO180 LO270 SWIP SWIN SWQP SWQN VG0 VG90 VG180 VG270 VSS mixer_quad
Xotai IFIP IFIN OUTIP OUTIN CMIP CMIN ibi VDDI VSS ota
Xotaq IFQP IFQN OUTQP OUTQN CMQP CMQN ibq VDDQ VSS ota
Xfbi IFIP IFIN BBIP BBIN VSS tia_fb
Xfbq IFQP IFQN BBQP BBQN VSS tia_fb
Xbias D0 D1 D2 D3 vb1 vb2 ibi ibq VDDB VSS bias
Xvg VG VDDG VSS gatebias

* routing between cells
XCw1 rf VSS cparasitic c=25f
XCw2 IFIP VSS cparasitic c=10f
XCw3 IFIN VSS cparasitic c=10f
XCw4 IFQP VSS cparasitic c=10f
XCw5 IFQN VSS cparasitic c=10f
XCw6 vb1 VSS cparasitic c=20f
XCw7 vb2 VSS cparasitic c=20f
XCw8 ibi VSS cparasitic c=20f
XCw9 ibq VSS cparasitic c=20f
.ends rxfe_core

* TOP LEVEL
.subckt rxfe RFIN LO0 LO90 LO180 LO270 BBIP BBIN BBQP BBQN D0 D1 D2 D3 VDD VSS
Xcore RFIN LO0 LO90 LO180 LO270
+ BBIP BBIN BBIP BBIN BBIP BBIN ifip ifin ifip ifin
+ BBQP BBQN BBQP BBQN BBQP BBQN ifqp ifqn ifqp ifqn
+ vg vg vg vg vg D0 D1 D2 D3 VDD VDD VDD VDD VDD VSS rxfe_core
.ends rxfe
