* A current into a node that only a capacitor holds: the DC matrix is singular
vin in 0 dc 1
rtop in mid 1k
rbottom mid 0 1k
ifloat 0 float dc 1m
cfloat float 0 1p
.end
