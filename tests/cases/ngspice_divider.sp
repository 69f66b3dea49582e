* Divider with an RC pole, and a node with no DC solution once vcontrol is 1 V
vin in 0 dc 1 ac 1
rtop in mid 1k tc1=0.01
rbottom mid 0 1k
cmid mid 0 1n
vcontrol control 0 dc 0
rload x 0 1k
bnosolution 0 x i = 1m*v(control) + v(x)*v(x)/1k
.end
