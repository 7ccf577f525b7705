* kavrelaxcco current-to-frequency converter

.include "bias.spice"
.include "core.spice"
.include "input_mirror.spice"
.include "output_buffer.spice"

.subckt kavrelaxcco vdd vss iin vref trim0 trim1 trim2 trim3 trim4 trim5 out
xbias vdd vss vref sense force rptat itail ilevel vr0 flag bias
xcore vdd vss cap vr vr0 sense force rptat itail ilevel flag steer pa pb trim0 trim1 trim2 trim3 trim4 trim5 fb fb core
xinput iin steer vss input_mirror
xbuffer vdd vss pa pb out output_buffer
.ends kavrelaxcco
