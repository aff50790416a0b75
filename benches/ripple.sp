sa_latch decisions at 50 mV under ripple from a row decoder on its VDD rail

* supplies, with the sense amplifier, its drivers and the row decoder of each group on a local rail
Vsupply vdd 0 {vdd}
Vground vss 0 0

* reset until 0.5 ns, SAE from 1.5 ns, outputs read at 2.6 ns
Vprecharge precharge 0 pwl(0 0 0.5n 0 0.55n {vdd})
Venable enable 0 pulse(0 {vdd} 1.5n 50p 50p 2n 10n)
Vhigh high 0 {vdd}
Vlow low 0 pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - 0.05})
Vaddress_bl address_bl 0 pulse(0 0 10n 20p 20p 10n 20n)
Vaddress_blb address_blb 0 pulse(0 0 10n 20p 20p 10n 20n)

* BL above BLB, DOUT rises
Xrail_bl vdd rail_bl vss supply_rail
Xaddress_bl address_bl a_bl vdd vss address_driver
Xdecoder_bl a_bl a_bl wl0_bl wl1_bl wl2_bl wl3_bl rail_bl vdd vss row_decoder
Xprecharge_bl precharge pre_n_bl rail_bl vss pre_n_driver
Xdriver_bl enable sae_bl rail_bl vss sae_driver
Xlatch_bl high low sae_bl pre_n_bl dout_bl doutb_bl rail_bl vss sa_latch
Xload_dout_bl dout_bl vdd vss fo4_load
Xload_doutb_bl doutb_bl vdd vss fo4_load

* BLB above BL, DOUTB rises
Xrail_blb vdd rail_blb vss supply_rail
Xaddress_blb address_blb a_blb vdd vss address_driver
Xdecoder_blb a_blb a_blb wl0_blb wl1_blb wl2_blb wl3_blb rail_blb vdd vss row_decoder
Xprecharge_blb precharge pre_n_blb rail_blb vss pre_n_driver
Xdriver_blb enable sae_blb rail_blb vss sae_driver
Xlatch_blb low high sae_blb pre_n_blb dout_blb doutb_blb rail_blb vss sa_latch
Xload_dout_blb dout_blb vdd vss fo4_load
Xload_doutb_blb doutb_blb vdd vss fo4_load

.control
op
let supply = v(vdd)
let half = supply / 2
let high_level = 0.75 * supply
let low_level = 0.25 * supply
set supply = $&supply
set half = $&half
set high_level = $&high_level
set low_level = $&low_level
destroy all

* decoder alone, SAE held low
* the BL group's address rises from 00 to 11 and the BLB group's falls from 11 to 00, each on a rail
* of its own from the ideal grid, so that each direction is timed as in a run of its own
alter @venable[pulse] = [ 0 0 1.5n 50p 50p 2n 10n ]
alter @vaddress_bl[pulse] = [ 0 $supply 0.8n 20p 20p 10n 20n ]
alter @vaddress_blb[pulse] = [ $supply 0 0.8n 20p 20p 10n 20n ]
tran 1p 2.0n 0 5p

* a measure that fails leaves its value at -1
let rise_top = -1
let rise_bottom = -1
let rise_at = -1
let fall_top = -1
let fall_bottom = -1
let fall_at = -1
meas tran rise_top max v(rail_bl) from=0.7n to=2.0n
meas tran rise_bottom min v(rail_bl) from=0.7n to=2.0n
meas tran rise_at min_at v(rail_bl) from=0.7n to=2.0n
meas tran fall_top max v(rail_blb) from=0.7n to=2.0n
meas tran fall_bottom min v(rail_blb) from=0.7n to=2.0n
meas tran fall_at min_at v(rail_blb) from=0.7n to=2.0n
set failed = 1
if rise_bottom > 0 & rise_at > 0 & fall_bottom > 0 & fall_at > 0
  set failed = 0
end

* worse direction
if $failed = 0
  let rise_pct = (rise_top - rise_bottom) / $supply * 100
  let fall_pct = (fall_top - fall_bottom) / $supply * 100
  let rise_dip_ps = (rise_at - 0.8n) * 1e12
  let fall_dip_ps = (fall_at - 0.8n) * 1e12
  print rise_pct fall_pct rise_dip_ps fall_dip_ps
  if rise_pct >= fall_pct
    let ripple_pct = rise_pct
    let dip_ps = rise_dip_ps
    set before = 0
    set after = $supply
  else
    let ripple_pct = fall_pct
    let dip_ps = fall_dip_ps
    set before = $supply
    set after = 0
  end
  print ripple_pct dip_ps
  set dip = $&dip_ps
else
  echo the ripple is not printed because a measure of the decoder-alone run failed
end
destroy all

* SAE time without ripple
if $failed = 0
  alter @venable[pulse] = [ 0 $supply 1.5n 50p 50p 2n 10n ]
  alter @vaddress_bl[pulse] = [ $before $before 10n 20p 20p 10n 20n ]
  alter @vaddress_blb[pulse] = [ $before $before 10n 20p 20p 10n 20n ]
  tran 1p 1.75n 0 5p
  let enable_bl = -1
  let enable_blb = -1
  meas tran enable_bl when v(sae_bl)=$half rise=1
  meas tran enable_blb when v(sae_blb)=$half rise=1
  if enable_bl > 0 & enable_blb > 0
    set enable_bl = $&enable_bl
    set enable_blb = $&enable_blb
  else
    echo the decisions are not judged because SAE did not cross half VDD in the run without ripple
    set failed = 1
  end
  destroy all
end

* decisions at three phases of the dip
* SAE moves under the dip, so a minimum more than 25 ps from its phase moves the edge by that error
* and the run is repeated once
set wrong = 0
foreach phase -100 0 100
  if $failed = 0
    let edge = $enable_bl + ($phase - $dip) * 1p
    set edge_bl = $&edge
    let edge = $enable_blb + ($phase - $dip) * 1p
    set edge_blb = $&edge
    set tries = 0
    set placed = 0
    while $placed = 0
      alter @vaddress_bl[pulse] = [ $before $after $edge_bl 20p 20p 10n 20n ]
      alter @vaddress_blb[pulse] = [ $before $after $edge_blb 20p 20p 10n 20n ]
      tran 1p 2.65n 0 5p
      let sense_bl = -1
      let sense_blb = -1
      let bottom_bl = -1
      let bottom_blb = -1
      meas tran sense_bl when v(sae_bl)=$half rise=1
      meas tran sense_blb when v(sae_blb)=$half rise=1
      meas tran bottom_bl min_at v(rail_bl) from=$edge_bl to=2.6n
      meas tran bottom_blb min_at v(rail_blb) from=$edge_blb to=2.6n
      if sense_bl > 0 & sense_blb > 0 & bottom_bl > 0 & bottom_blb > 0
        let error_bl = (bottom_bl - sense_bl) * 1e12 - $phase
        let error_blb = (bottom_blb - sense_blb) * 1e12 - $phase
        set error_bl = $&error_bl
        set error_blb = $&error_blb
        if abs(error_bl) <= 25 & abs(error_blb) <= 25
          set placed = 1
        else
          if $tries = 1
            set placed = -1
          else
            set tries = 1
            let edge = $edge_bl - $error_bl * 1p
            set edge_bl = $&edge
            let edge = $edge_blb - $error_blb * 1p
            set edge_blb = $&edge
            destroy all
          end
        end
      else
        echo the decisions are not judged because a measure of the run at phase $phase ps failed
        set failed = 1
        set placed = -1
      end
    end

    * right output above 3/4 of VDD, the other below 1/4
    if $failed = 0
      meas tran dout_bl_at find v(dout_bl) at=2.6n
      meas tran doutb_bl_at find v(doutb_bl) at=2.6n
      meas tran dout_blb_at find v(dout_blb) at=2.6n
      meas tran doutb_blb_at find v(doutb_blb) at=2.6n
      set right_bl = 0
      set right_blb = 0
      if dout_bl_at > $high_level & doutb_bl_at < $low_level
        set right_bl = 1
      end
      if doutb_blb_at > $high_level & dout_blb_at < $low_level
        set right_blb = 1
      end
      if $placed < 0 | $right_bl = 0 | $right_blb = 0
        set wrong = 1
      end
      echo phase $phase ps placed $placed after $tries corrections BL above BLB right $right_bl dip error $error_bl ps BLB above BL right $right_blb dip error $error_blb ps
    end
    destroy all
  end
end

if $failed = 0
  if $wrong = 0
    let decision_ok = 1
  else
    let decision_ok = 0
  end
  print decision_ok
end
.endc

.end
