* ff_gain: well gain K = WELL/VIN against the optimum K, both supply ends, active 0.5, 1 and 10 mA, sleep 1 mA
.include spice/abidingrail.spice

* Newton starts from the regulated output: from 0 V, the point at ss, 0 C, 1.15 V, active and
* 0.5 mA found no operating point with the extracted ff_amp
.nodeset v(vout)=0.9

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
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

* Two copies of the pass device at the chip's operating point, gate held and drain held at VOUT,
* one rippled at its source and one at its well. The optimum K nulls the drain current:
* K = -i(source copy) / i(well copy).
* The copies start at 0 V and are set to each operating point once the chip has solved it.
vps ps 0 dc 0 ac 1
vpg pg 0 dc 0
vpd pd 0 dc 0
vpw pw 0 dc 0
xsource ps pg pd pw psense pleak pass_device
vpsense psense 0 dc 0
vpleak pleak 0 dc 0
vqs qs 0 dc 0
vqd qd 0 dc 0
vqw qw 0 dc 0 ac 1
xwell qs pg qd qw qsense qleak pass_device
vqsense qsense 0 dc 0
vqleak qleak 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set worst = 0
set points = 0

* three active loads, then the sleep range at 1 mA, at each supply end
foreach supply 1.15 1.32
  if $supply eq 1.15
    set supply_name = vin115
  else
    set supply_name = vin132
  end
  set count = 0
  foreach load 500u 1m 10m 1m
    let next = $count + 1
    set count = "$&next"

    * Every point starts from a fresh operating point, because continuing from the last
    * point failed at some corners where a fresh start converges.
    reset
    alter vsup dc=$supply
    if $count = 4
      alter vrange dc=0
      set range_name = sleep
    else
      alter vrange dc=$supply
      set range_name = active
    end
    alter vload dc=$load

    * a failed operating point leaves no vectors behind, so the check below stops the run
    destroy all
    op
    set regulated = 0
    let vout_op = v(vout)
    if vout_op > 0.85
      if vout_op < 0.95
        set regulated = 1
      end
    end
    if $regulated = 0
      echo "ff_gain: no regulation at $supply V, $range_name, $load"
      quit 1
    end

    * pass device copies at this operating point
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
    alter vpleak dc=hold_drain
    alter vqleak dc=hold_drain

    ac dec 1 1k 100k
    let k_dut = mag(v(xdut.well)/v(vin))
    let k_opt = mag(-i(vpd)/i(vqd))
    let ratio = k_dut/k_opt
    let deviation = 100*abs(ratio - 1)
    let k_low = k_dut[0]
    let k_high = k_dut[2]
    let k_opt_low = k_opt[0]
    let k_opt_high = k_opt[2]
    let ratio_low = ratio[0]
    let ratio_high = ratio[2]
    let deviation_low = deviation[0]
    let deviation_high = deviation[2]
    if deviation_low > $worst
      set worst = "$&deviation_low"
    end
    if deviation_high > $worst
      set worst = "$&deviation_high"
    end
    let counted = $points + 1
    set points = "$&counted"
    echo "k_1khz_{$supply_name}_{$range_name}_$load = $&k_low"
    echo "k_100khz_{$supply_name}_{$range_name}_$load = $&k_high"
    echo "k_opt_1khz_{$supply_name}_{$range_name}_$load = $&k_opt_low"
    echo "k_opt_100khz_{$supply_name}_{$range_name}_$load = $&k_opt_high"
    echo "k_ratio_1khz_{$supply_name}_{$range_name}_$load = $&ratio_low"
    echo "k_ratio_100khz_{$supply_name}_{$range_name}_$load = $&ratio_high"
  end
end

* every point must have been measured
if $points < 8
  echo "ff_gain: only $points of 8 points measured"
  quit 1
end
echo "k_ratio_worst_pct = $worst"
.endc
.end
