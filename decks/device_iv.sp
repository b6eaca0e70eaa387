gorse-scale drain current of the fitted devices at {temperature} C
{models}
.temp {temperature}
.option {options}

vg g 0 0
egp gp 0 g 0 -1
{instances}

.control
{points}
quit
.endc
.end
