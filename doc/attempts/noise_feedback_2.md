# noise_feedback, attempt 2: the LNA redesigned to the phase budget

The switch branch was made resistive and low in impedance (Cc of 5.4 pF, switches of 10 um), M2 widened to
280 um at about 1.5 mA, the cascode narrowed to 160 um at 0.78 VDD, and Ls cut to 0.3 nH (schematic runs of
the lna, lna_feedback and lna_loop benches with `signoff sim`).

- The Ls ratio rose to 1.31 to 1.41.
- Re(Zin) closed over open stayed at 1.10 to 1.14, because about 17 ohm of the 40 ohm input resistance is the
  loss of Lg and Ls and part of the rest does not scale with the feedback.

Result: the row stayed missed. Details in `doc/failures.md`, section "Noise feedback that sets the match",
attempt 1.
