# noise_feedback, attempt 1: phase lead at M2's gate and a larger M2

The first cut (Cc of 3 pF, M2 at 0.74 mA) gave Re(Zin) closed over open of 0.99 to 1.02 over the corners
(the `signoff run` of commit 573ae4c, schematic). Zd was 52.5 - j52.4 ohm, so the current that M2 fed back
landed nearly in quadrature with the input current and moved only Im(Zin).

- A phase-lead coupling into M2's gate (0.3 and 0.6 pF with 200 and 500 ohm) in a scratch copy at tt moved
  only the reactance.
- M2 doubled in the same copy gave 1.03.

Result: no fix; the row stayed missed. Details in `doc/failures.md`, section "Noise feedback (open)".
