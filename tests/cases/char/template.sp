gorse-scale template case for {cell}
.param vdd=1.8 load=1e-15

vvpwr vpwr 0 {vdd}
cload y 0 {load}

.control
{points}
quit
.endc
.end
