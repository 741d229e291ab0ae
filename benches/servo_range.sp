* servo_range.sp : offset the servo can null at maximum gain
* ----------------------------------------------------------------------------
* A DC offset at the source is swept both ways with the servo narrow. The
* correction range is the smaller offset, of either sign, at which the
* output leaves +/-30 mV, since past it the integrator has run out of swing.

.include $ROOT/benches/chain_ac.inc
.include $ROOT/benches/op_solver.inc
.include $ROOT/benches/tune_search.ctl

.control
dc vinp -80m 80m 0.5m
let vout = v(outp) - v(outn)
meas dc offset_low when vout=-0.03 cross=1
meas dc offset_high when vout=0.03 cross=last
let range = 1e3 * min(abs(offset_low), abs(offset_high))
echo "range_mv = $&range"
.endc
.end
