Model peaking high with the stage's low-frequency output resistance
===================================================================

Seen
  The first model bench at tt read the stage's output resistance at 10 MHz (2093 Ohm). The model then
  peaked 1.52 dB against the transistors' 0.91 dB, and its bandwidth was 4.7% high at the trimmed code
  and 6.1% high at code 15 (``signoff sim ... model --corner tt``, extracted core).

Cause
  Re(Y22) of the loaded stage is not flat: it rises from 478 uS at 10 MHz to 611 uS at 1 GHz and stays
  there to 3 GHz. The load's Cgd couples `out` onto vbp, which the 8 MHz filter in bias_mirror leaves
  free above its corner, so above about 10 MHz the load's own gm works against the output swing. The
  imaginary part at 10 MHz (about 1.8 pF) is the same transition. A model with the 10 MHz resistance
  has about 28% more loop gain than the circuit near the closed-loop bandwidth, hence less damping.

Fix
  The bench reads Re(Y22) at 1.5 GHz, where Rf, Cf and the node capacitances are read as well, so A0
  is the stage's gain near the bandwidth (14.2 at tt). Bandwidth errors fell to 1.6% at the trimmed
  code and 2.8% at code 15, peaking to 1.04 dB against 0.91 dB, and the model's midband Zt stays within
  0.2 dB of the transistors' because the feedback sets it.
