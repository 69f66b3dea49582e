Crossing corners
================

The five locked corners pair slow devices with wcs passives and fast devices with bcs passives, each
at its own supply. Four crossings of the specification's ranges sit beside them in
signoff/postdiode_tia.toml:

============== ======= ========== ====== =======
Corner         Devices Passives   Temp   Supply
============== ======= ========== ====== =======
ff_wcs_cold    ff      wcs        -40 C  1.32 V
ss_bcs_cold    ss      bcs        -40 C  1.08 V
ss_bcs_hot     ss      bcs        85 C   1.08 V
ff_bcs_hot_low ff      bcs        85 C   1.08 V
============== ======= ========== ====== =======

Every case that failed or came within 5% of a limit there in the first run is now a row of the
project's configuration on all four crossings, with 20 samples, at the specification's own limit:
``transimpedance_crossings``, ``bandwidth_crossings``, ``peaking_crossings`` and
``trim_converges_crossings``. The row ``zt_supply_change`` runs at the crossings too; the row
``peaking_every_code`` runs at ff_wcs_cold alone.

First run
---------

The first landing's circuit, ``signoff sim signoff/postdiode_tia.toml trim`` with 20 samples on
2026-12-22 (schematic with the first-cut cascode bias and feedback array):

============== ================= ============= =========== ==========
Corner         Zt (dBOhm)        Bandwidth     Peaking     Gain code
============== ================= ============= =========== ==========
ff_wcs_cold    63.348 to 63.492  2.33 GHz      1.62 dB     0 to 1
ss_bcs_cold    63.004 to 63.192  1.69 GHz      0.36 dB     12 to 13
ss_bcs_hot     62.996 to 63.209  1.50 GHz      0.20 dB     12 to 13
ff_bcs_hot_low 63.250 to 63.396  1.75 GHz      0.62 dB     12
============== ================= ============= =========== ==========

Peaking failed at ff_wcs_cold (6 of 20 samples over 1.5 dB), transimpedance and bandwidth at
ss_bcs_hot (one sample each), and the gain code reached the end of its range at ff_wcs_cold.
The fixes are the cascode bias (doc/failures/cascode_bias_at_low_supply.rst), the feedback array
(doc/failures/feedback_legs_fading.rst), the wider load and the centred trim target.

The design now
--------------

Trim bench from ``signoff run signoff/postdiode_tia.toml`` on 2026-12-23, 20 samples at each corner,
tia_stages and rf_array extracted, the other blocks on their schematics:

============== ================= ============= =========== ========== ============== ==========
Corner         Zt (dBOhm)        Bandwidth     Peaking     Noise      Zt, 1.2 to     Gain code
                                 (least)       (most)      (most)     1.08 V (most)
============== ================= ============= =========== ========== ============== ==========
ff_wcs_cold    63.55 to 63.72    2.13 GHz      1.13 dB     212 nA     0.14 dB        2 to 3
ss_bcs_cold    63.32 to 63.50    1.87 GHz      0.49 dB     202 nA     0.21 dB        12 to 13
ss_bcs_hot     63.39 to 63.58    1.75 GHz      0.49 dB     256 nA     0.20 dB        12 to 13
ff_bcs_hot_low 63.45 to 63.58    1.82 GHz      0.52 dB     257 nA     0.10 dB        12
============== ================= ============= =========== ========== ============== ==========

Peaking at every gain code at ff_wcs_cold (``peaking_codes``, 20 samples) is at most 1.14 dB.

Each block's shortest bench
---------------------------

``signoff sim signoff/postdiode_tia.toml open_loop stability startup headroom power
rf_array_admittance function --corner ff_wcs_cold,ss_bcs_cold,ss_bcs_hot,ff_bcs_hot_low --samples 0``
on 2026-12-23, nominal devices, tia_stages and rf_array extracted. These ran once, outside CI; every
figure below met its limit or its design target.

=========================================== =========== =========== =========== ==============
Bench (block), figure                       ff_wcs_cold ss_bcs_cold ss_bcs_hot  ff_bcs_hot_low
=========================================== =========== =========== =========== ==============
open_loop (tia_stages), gain                28.8        17.4        17.7        21.4
headroom (bias_mirror), least drain margin  60.2 mV     56.2 mV     55.1 mV     62.6 mV
startup (bias_mirror, replica_rf)           285 ns      165 ns      163 ns      116 ns
stability, signal loop                      58.4 deg    63.3 deg    63.1 deg    62.4 deg
stability, replica loop (replica_rf)        61.1 deg    63.5 deg    63.9 deg    62.4 deg
rf_array_admittance, spread at 1.5 GHz      0.44 fF     2.67 fF     2.02 fF     0.70 fF
function (decoder, cml_load), eye           84.7%       98.3%       96.5%       97.9%
function, bit errors                        0           0           0           0
power                                       2.60 mW     1.69 mW     1.74 mW     1.92 mW
=========================================== =========== =========== =========== ==============

The admittance bench holds both ends of the array at 0.66 V, the tt input level, so at the ss
crossings, where the input sits near 0.72 V, its spread overstates what the trimmed circuit sees;
the whole-circuit rows above judge peaking there. The offset DAC is judged by the trim bench's offset
rows, which run at the locked corners.
