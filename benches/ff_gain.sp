* ff_gain: well gain K = WELL/VIN against the optimum K, active range, 0.5, 1 and 10 mA
.include spice/abidingrail.spice

vsup vs 0 dc {vdd} ac 1
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 {vdd}
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
iload vout 0 10m

* Two copies of the pass device at the chip's operating point, gate held and drain held at VOUT,
* one rippled at its source and one at its well. The optimum K nulls the drain current:
* K = -i(source copy) / i(well copy).
vps ps 0 dc 1.2 ac 1
vpg pg 0 dc 0.6
vpd pd 0 dc 0.9
vpw pw 0 dc 1.0
xsource ps pg pd pw psense pass_device
vpsense psense 0 dc 0.9
vqs qs 0 dc 1.2
vqd qd 0 dc 0.9
vqw qw 0 dc 1.0 ac 1
xwell qs pg qd qw qsense pass_device
vqsense qsense 0 dc 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach load 500u 1m 10m
  alter iload dc=$load
  op
  let hold_source = v(vin)
  let hold_gate = v(xdut.xcore.gate)
  let hold_drain = v(vout)
  let hold_well = v(xdut.well)
  alter vps dc=hold_source
  alter vqs dc=hold_source
  alter vpg dc=hold_gate
  alter vpd dc=hold_drain
  alter vqd dc=hold_drain
  alter vpw dc=hold_well
  alter vqw dc=hold_well
  alter vpsense dc=hold_drain
  alter vqsense dc=hold_drain

  ac dec 1 1k 100k
  let k_dut = mag(v(xdut.well)/v(vin))
  let k_opt = mag(-i(vpd)/i(vqd))
  let k_low = k_dut[0]
  let k_high = k_dut[2]
  let k_opt_low = k_opt[0]
  let k_opt_high = k_opt[2]
  echo "k_1khz_$load = $&k_low"
  echo "k_100khz_$load = $&k_high"
  echo "k_opt_1khz_$load = $&k_opt_low"
  echo "k_opt_100khz_$load = $&k_opt_high"
end
.endc
.end
