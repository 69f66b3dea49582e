Enable nets beside the bias lines
=================================

Seen
  In the macro's wake-up runs ngspice stopped on "timestep too small ... trouble with node ibias"
  in 2 of 100 mismatch samples at ss_cold. The extraction of bias_mirror coupled the enable nets
  to the bias nets: 12.4 fF from enb to ibias, 8.3 fF from en to pr, 7.3 fF from en to cb.

Cause
  en and enb were Metal2 tracks in the channel between the NMOS and PMOS rows, each beside two
  bias tracks over the block's whole width (about 90 um at 0.3 um spacing). A 50 ps enable edge
  kicked the 50 uA diode's node and the cascode bias's feed through them. vbn and vcas were
  neighbours too (13.6 fF).

Fix
  en and enb run below the vss rail, off the channel, with a Metal2 strip on the rail between
  enb and the NMOS row; en comes down the block's right edge, clear of the other risers. vbp now
  runs between vbn and vcas. Coupling summed over Magic's capacitors, in fF:

  =========  ======  =====
  Nets       Before  After
  =========  ======  =====
  enb-ibias  12.43   0.07
  en-pr      8.33    0.20
  en-cb      7.31    0.00
  enb-vbn    1.90    0.05
  en-vbp     1.69    0.11
  enb-vcas   0.71    0.22
  en-vcas    0.58    0.03
  enb-m      0.49    0.00
  vbn-vcas   13.62   0.99
  =========  ======  =====

  Every other pair of an enable net and a bias net is under 0.03 fF. en and enb now lie side by
  side (12.9 fF), which only loads their drivers.
