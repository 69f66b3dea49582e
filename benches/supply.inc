* Supply at the corner's voltage
vsupply vdd 0 dc {vdd}
