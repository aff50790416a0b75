sa_latch kickback into the floating bitlines of column16, 100 mV split, both signs

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* two 3.5 ns cycles, each a 1.0 ns precharge, then the lines set to VDD and VDD less 100 mV by
* switches from sources and left floating, then SAE 50 ps after the switches open
* the switches stay closed for 0.95 ns, because the latch nodes follow the lines through the isolation
* gates with a time constant of about 0.2 ns at ss_hot, and after a pull of 0.4 ns they took the split
* at SAE down to 93.6 mV on the extracted netlist
* BL lies above BLB in the first cycle and below it in the second
Vprecharge precharge 0 pulse(0 {vdd} 1.0n 50p 50p 2.45n 3.5n)
Venable enable 0 pulse(0 {vdd} 2.05n 50p 50p 1.15n 3.5n)
Vpull_first pull_first 0 pwl(0 0 1.05n 0 1.06n 1 2.0n 1 2.01n 0)
Vpull_second pull_second 0 pwl(0 0 4.55n 0 4.56n 1 5.5n 1 5.51n 0)
Vhigh high 0 {vdd}
Vlow low 0 {vdd - 0.1}

* the switches and sources only set the split, and are open from before SAE rises
.model pull sw vt=0.5 vh=0.1 ron=100 roff=1e15
Shigh_bl bl high pull_first 0 pull
Slow_blb blb low pull_first 0 pull
Slow_bl bl low pull_second 0 pull
Shigh_blb blb high pull_second 0 pull

* column with every word line low, and sense amplifier
Xprecharge precharge pre_n vdd vss pre_n_driver
Xcolumn bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vdd vss column16
Xdriver enable sae vdd vss sae_driver
Xlatch bl blb sae pre_n dout doutb vdd vss sa_latch
Xload_dout dout vdd vss fo4_load
Xload_doutb doutb vdd vss fo4_load

.control
tran 1p 7n 0 2p
let supply = v(vdd)[0]
let tenth = supply / 10
let half = supply / 2
let split_bl = v(bl) - v(blb)
set failed = 0
let kick_mv = 0

* each line's excursion from its value as SAE crosses a tenth of VDD, because the isolation gates
* couple the edge into the lines before SAE reaches half VDD, until 1 ns after SAE crosses half VDD
foreach cycle 0 1
  let start = $cycle * 3.5n
  let stop = start + 3.5n
  let rising = -1
  let enable_at = -1
  meas tran rising when v(sae)=$&tenth rise=1 from=$&start to=$&stop
  meas tran enable_at when v(sae)=$&half rise=1 from=$&start to=$&stop
  if rising > 0 & enable_at > 0
    let until = enable_at + 1n
    meas tran split find split_bl at=$&rising
    let split_mv = split * 1e3
    echo split cycle $cycle bl_less_blb_mv $&split_mv

    * the split that the switches left, BL above BLB in the first cycle and below it in the second
    let sense = 1 - 2 * $cycle
    if sense * split_mv < 90 | sense * split_mv > 110
      echo cycle $cycle left a split of $&split_mv mV, not 100 mV within 10 mV
      set failed = 1
    end
    foreach line bl blb
      meas tran reference find v($line) at=$&rising
      meas tran top max v($line) from=$&rising to=$&until
      meas tran bottom min v($line) from=$&rising to=$&until
      let up_mv = (top - reference) * 1e3
      let down_mv = (reference - bottom) * 1e3
      echo kick cycle $cycle line $line up_mv $&up_mv down_mv $&down_mv
      if up_mv > kick_mv
        let kick_mv = up_mv
      end
      if down_mv > kick_mv
        let kick_mv = down_mv
      end
    end
  else
    echo cycle $cycle has no SAE crossing
    set failed = 1
  end
end

if $failed = 0
  print kick_mv
else
  echo the kickback is not printed because SAE did not rise in both cycles or the split was not set
end
.endc

.end
