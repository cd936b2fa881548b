# noise_feedback, attempt 3: more feedback current and the drawn core

The cascode gate went to 0.84 VDD, M2 to 1.8 mA, and core A's and core C's PMOS to 32/4 um, on the
extracted core with its fingers joined (the clean-clone `signoff run` of commit 217e251).

- The Ls ratio rose to 1.48 to 1.57.
- Re(Zin) closed over open reached 1.11 to 1.16, best 1.16 at ff_cold. A ratio of 1.2 over the whole input
  needs an Ls ratio near 2, which gm2 of 22 to 45 mS would need, out of reach with the cascode that the trim
  needs (design review findings R4, R5 and R9).
- With the second channel the figure is 1.10 to 1.15, best 1.15 at ff_cold (`signoff sim` of the
  lna_feedback bench on the two-channel receiver).

Result: the row stays missed and listed in `signoff/pending` with its best figure.
