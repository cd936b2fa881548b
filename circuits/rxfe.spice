* LUMPED INDUCTOR, Q = 10 AT 2.44 GHZ
* The kit has no inductor model; Lg and Ls sit off the drawn core as an ideal L with its series loss.
.subckt rxfe_inductor A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265*2.44e9*l/10}
.ends rxfe_inductor

* RECEIVER WITH ITS TEST PORTS
* OUTP/OUTN are the OTA's own outputs and BBP/BBN the feedback side, so a bench can break either loop.
* SWP/SWN are the switch outputs and IFP/IFN the TIA inputs, so a bench can meter the switch current.
.subckt rxfe_core RFIN LOP LON OUTP OUTN BBP BBN CMP CMN SWP SWN IFP IFN VGP VGN D0 D1 D2 D3 VDD VSS
Xlg RFIN in rxfe_inductor l=10n             ; tunes the drawn input at 2.44 GHz, 16 ohm of loss with Ls
Xls src VSS rxfe_inductor l=0.3n             ; degeneration, multiplied by the noise feedback
Xlna in src rf vb1 vb2 VDD VSS lna
Xmix rf LOP LON SWP SWN VGP VGN VSS mixer
Xota IFP IFN OUTP OUTN CMP CMN ibota VDD VSS ota
Xfb IFP IFN BBP BBN VSS tia_fb
Xbias D0 D1 D2 D3 vb1 vb2 ibota VDD VSS bias

* routing between cells
XCw1 rf VSS cparasitic c=15f
XCw2 IFP VSS cparasitic c=10f
XCw3 IFN VSS cparasitic c=10f
XCw4 vb1 VSS cparasitic c=20f
XCw5 vb2 VSS cparasitic c=20f
XCw6 ibota VSS cparasitic c=20f
.ends rxfe_core

* TOP LEVEL
.subckt rxfe RFIN LOP LON BBP BBN D0 D1 D2 D3 VDD VSS
Xcore RFIN LOP LON BBP BBN BBP BBN BBP BBN ifp ifn ifp ifn VDD VDD D0 D1 D2 D3 VDD VSS rxfe_core
.ends rxfe
