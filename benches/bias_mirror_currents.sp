bias_mirror_currents: load and DAC-unit currents from the bias mirror, 50 uA in, enabled
* vbp drives two PMOS of the signal load's size (80 um / 0.2 um, 16 fingers): one with its drain
* at 0.6 V, one with its drain at vbp, the diode's own source-drain voltage, where the mirror's
* ratio alone sets its current. vbn drives one offset-DAC unit (0.5 um / 2 um), drain at 0.6 V.
* Design values: 16 times the 62.5 uA reference, 1 mA, for the load; 50 uA times 0.5/12, 2.08 uA,
* for the unit.
vsupply vdd 0 dc {vdd}
iin 0 ibias dc 50u
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias ibias en enb vbp vcas vbn vdd 0 bias_mirror

xload load vbp vdd vdd sg13_lv_pmos w=80u l=0.2u ng=16
vload load 0 dc 0.6
xcopy copy vbp vdd vdd sg13_lv_pmos w=80u l=0.2u ng=16
ecopy held 0 vbp 0 1
vcopy copy held dc 0
xunit unit vbn 0 0 sg13_lv_nmos w=0.5u l=2u
vunit unit 0 dc 0.6

.control
set num_threads=1
op
let load = i(vload)*1e6
let unit = -i(vunit)*1e6
let copy = i(vcopy)*1e6
let load_error = abs(copy/1000 - 1)*100
echo "load_ua = $&load"
echo "load_at_vbp_ua = $&copy"
echo "unit_ua = $&unit"
echo "vbp_v = $&v(vbp)"
echo "vbn_v = $&v(vbn)"
echo "vcas_v = $&v(vcas)"
echo "load_error_pct = $&load_error"
.endc
.end
