* Kit rppd resistor driven at 1 V, for the temperature check
.lib {kit}/libs.tech/ngspice/models/cornerRES.lib res_typ
vin in 0 dc 1
xr in 0 0 rppd w=0.5u l=5u
.control
pre_osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
.end
