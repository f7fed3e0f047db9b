* Ramp sources for the raw reader tests
vtriangle triangle 0 pwl(0 0 1u 1.2 2u 0.2)
vstep Step_Node 0 pwl(0 0 0.5u 0 0.502u 1.8)

.control
set num_threads=1
tran 10n 2u 0 10n
write ramp.raw v(triangle) v(step_node)
set filetype=ascii
write ramp_ascii.raw v(triangle)
.endc
.end
