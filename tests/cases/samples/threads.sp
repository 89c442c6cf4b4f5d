Front end on every thread
.include $ROOT/spice/bias.spice
xfe vdd 0 en iref veh vel vbe frontend
.control
tran 50n 40u
.endc
.end
