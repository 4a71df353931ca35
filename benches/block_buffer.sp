gleam-link buffer block: gain into 200 fF at 1 MHz, VPOST from a source through a resistor
.include cells/gl_bias.spice
.include cells/gl_buffer.spice
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd pdb nb pb gl_bias

* VPOST
* At its dark level at this corner (the wake bench's .op, vpost_dark in the configuration's
* corners), through 1 kOhm, of the order of the post-amplifier's output resistance (1/g_o of the
* model bench at tt: 1.2 kOhm).
vpi pi 0 dc {vpost_dark} ac 1
rpi pi vpost 1k
xbuf vdd 0 vpost out pd pdb nb gl_buffer
cload out 0 200f

.control
save v(out) v(vpost)
ac lin 1 1meg 1meg
let buffer_gain = mag(v(out) / v(vpost))
echo "buffer_gain = $&buffer_gain"
.endc
.end
