ota_drive known answer: a TIA of 3 kohm that compresses as tanh, each side with its own knee
.param knee_positive=100u knee_negative=60u share_p=0.5 share_n=0.8

* INPUT AS IN THE BENCH
IIN inn input dc 0
VIN input inp dc 0
RIN inp inn 1k

* OUTPUTS
* The differential output is 3 kohm times knee times tanh(input over knee), with one knee for each sign of
* the input. OUTP carries share_p of the input current and OUTN share_n of it, with the opposite sign.
BBP bbp 0 v = 0.6 + 1.5k * (i(VIN) > 0 ? knee_positive * tanh(i(VIN) / knee_positive) : knee_negative * tanh(i(VIN) / knee_negative))
BBN bbn 0 v = 0.6 - 1.5k * (i(VIN) > 0 ? knee_positive * tanh(i(VIN) / knee_positive) : knee_negative * tanh(i(VIN) / knee_negative))
BOP 0 outp i = share_p * i(VIN)
BON 0 outn i = -share_n * i(VIN)
VOP outp bbp dc 0
VON outn bbn dc 0
