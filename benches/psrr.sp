gleam-link psrr: supply gain OUT/VDD and its input-referred current, dark
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
.param iamb=0
vpd pd 0 0
ipd pda 0 dc {iamb} ac 0
xdut vdd 0 iin out pd vtune gl_rx

* SUPPLY RUN, then TRANSIMPEDANCE RUN
* 1 V of AC on VDD with the photodiode's AC off; then 1 A of AC from the photodiode with VDD's off.
.control
save v(out) v(vdd)
alter vdd acmag = 1
ac dec 40 100k 1g
write supply.raw v(out) v(vdd)
destroy all
alter vdd acmag = 0
alter ipd acmag = 1
ac dec 40 100k 1g
write zt.raw v(out) v(vdd)
.endc
.end
