* noise.sp : input-referred noise at maximum gain
* ----------------------------------------------------------------------------
* vn_nv is the differential noise at 500 kHz referred to the source voltage,
* with the source resistors noiseless. Each element's output noise is written
* for noise_post.py, which refers it to the input and prints it, and so is the
* density from 10 kHz to 2 MHz for the integrated figure.

.include $ROOT/benches/chain_ac.inc
.include $ROOT/benches/tune_search.ctl

.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vinp lin 1 500k 500k 1
setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_nv = $&vn"
print all > noise_parts.txt
noise v(outp, outn) vinp dec 20 10k 2meg
* a one-point noise run makes no integrated plot, so this spectrum is noise2
setplot noise2
wrdata noise_density.txt inoise_spectrum
.endc
.end
