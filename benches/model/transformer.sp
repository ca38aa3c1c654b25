transformer current gain into 50 ohm from 4 to 8 GHz

* differential current into the primary, centre tap at ground
iprimary primary_n primary_p dc 0 ac 1
xtransformer primary_p primary_n 0 rf_out 0 transformer
rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin 161 4g 8g
let load_real = real(v(rf_out))/50
let load_imag = imag(v(rf_out))/50
wrdata transformer.txt load_real load_imag
echo model_deck_complete
.endc

.end
