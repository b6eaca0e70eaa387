gorse-scale playback of the fitted devices beside the kit's at {temperature} C
{models}
.temp {temperature}
.option {options}

{subcircuits}

vg g 0 0
egp gp 0 g 0 -1
{instances}

.control
{points}
quit
.endc
.end
