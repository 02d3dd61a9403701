measure probe: three pad levels and a resistive supply load
* pad steps through 0.35, 0.525 and 0.70 V, one level a nanosecond
vpad pad 0 PWL(0 0.35 1n 0.35 1.01n 0.525 2n 0.525 2.01n 0.70 3n 0.70)
rpad pad 0 1k

* supply delivers 0.7 V into 350 ohm (2 mA)
vsup sup 0 DC 0.7
rsup sup 0 350

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 3n
wrdata probe.txt v(pad) i(vsup) v(sup)
.endc
.end
