* vco_bank: Q of the differential admittance at 6 GHz over the 32 band codes

.param code=0

* supply, and the bias block's ib_bank as a source: the bias cell is not drawn, and a block left as schematic
* voids a drawn block's row (49 uA: ib_bank at typical, operating point of bias and vco_bank together)
Vsupply vdd 0 {vdd}
Ibias vdd ibias 49u

* tank: 1 V differential at the core's common mode
Vtank_p outp 0 dc 0.6 ac 0.5
Vtank_n outn 0 dc 0.6 ac 0.5 180

* control voltage at the window's centre, four segments at the high tap
Vcontrol vctrl 0 0.6
Vhigh high 0 {vdd}
Rseg0 high seg0 1k
Rseg1 high seg1 1k
Rseg2 high seg2 1k
Rseg3 high seg3 1k
Rseg4 0 seg4 1k
Rseg5 0 seg5 1k
Rseg6 0 seg6 1k
Rfallback 0 fallback 1k
Rslew 0 slew 1k
Rstartup 0 startup 1k

* band code from the logic's drivers
Vband0 band0_d 0 {vdd*(code-2*floor(code/2))}
Vband1 band1_d 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vband2 band2_d 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vband3 band3_d 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vband4 band4_d 0 {vdd*floor(code/16)}
Rband0 band0_d band0 1k
Rband1 band1_d band1 1k
Rband2 band2_d band2 1k
Rband3 band3_d band3 1k
Rband4 band4_d band4 1k

Xbank outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup
+ ibias vdd 0 vco_bank

.control
set num_threads=1
set q_min = 1e9
set c_min = 1e9
set c_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac lin 1 6e9 6e9
  let y = (i(vtank_n) - i(vtank_p)) / 2 / (v(outp) - v(outn))
  let q = imag(y) / real(y)
  let c_ff = imag(y) / (2 * pi * 6e9) * 1e15
  let q_low = $q_min
  let c_low = $c_min
  let c_high = $c_max
  if q < q_low
    set q_min = "$&q"
  end
  if c_ff < c_low
    set c_min = "$&c_ff"
  end
  if c_ff > c_high
    set c_max = "$&c_ff"
  end
  echo "band $code: Q $&q, $&c_ff fF differential"
  destroy all
end
echo "q_min = $q_min"
echo "c_min_ff = $c_min"
echo "c_max_ff = $c_max"
.endc

.end
