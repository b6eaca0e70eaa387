gorse-scale stage model of {cell} at {corner}
* surfaces {digest}
.temp {temperature}
.option {options}

{stages}

.control
{points}
quit
.endc
.end
