Front end with nothing held
Vdd vdd 0 {vdd}
Ven endrive 0 pulse(0 {vdd} 1u 5n 5n 1 2)
xfe vdd 0 en iref veh vel vbe frontend
.control
set num_threads=1
tran 50n 40u
.endc
.end
