buffered_mirror: step settling of a x2 mirror, diode-connected against follower-driven gates
.param i_low=10u i_high=30u i_op=20u v_out=1.65 v_cn=1.42 vdd=3.3
.param i_b=40u c_x=0
.param t_up=1u t_down=3u edge=1n
.temp 27
.lib cornerMOShv.lib mos_tt

vdd vdd 0 {vdd}
* cascode gate at the level of VCN in the stage_fold testbench at tt
vcn vcn 0 {v_cn}

* one input current, copied into the four mirrors through unit transconductances
iin 0 vin dc {i_op} pwl(0 {i_low} {t_up-edge/2} {i_low} {t_up+edge/2} {i_high} {t_down-edge/2} {i_high} {t_down+edge/2} {i_low})
rin vin 0 1

* plain mirror, outputs straight into the output source
gin_p vdd inp vin 0 1
xp1 inp inp 0 0 sg13_hv_nmos w=20u l=10u ng=2
xp2 outp inp 0 0 sg13_hv_nmos w=20u l=10u ng=2
xp3 outp inp 0 0 sg13_hv_nmos w=20u l=10u ng=2
vo_plain outp 0 {v_out}

* plain mirror, outputs through cascodes
gin_pc vdd inpc vin 0 1
xpc1 inpc inpc 0 0 sg13_hv_nmos w=20u l=10u ng=2
xpc2 dpc inpc 0 0 sg13_hv_nmos w=20u l=10u ng=2
xpc3 dpc inpc 0 0 sg13_hv_nmos w=20u l=10u ng=2
xpcc2 outpc vcn dpc 0 sg13_hv_nmos w=20u l=1u ng=2
xpcc3 outpc vcn dpc 0 sg13_hv_nmos w=20u l=1u ng=2
vo_plain_cascode outpc 0 {v_out}

* buffered mirror, outputs straight into the output source
gin_b vdd inb vin 0 1
xb1 inb gateb 0 0 sg13_hv_nmos w=20u l=10u ng=2
xb2 outb gateb 0 0 sg13_hv_nmos w=20u l=10u ng=2
xb3 outb gateb 0 0 sg13_hv_nmos w=20u l=10u ng=2
xbf vdd inb gateb 0 sg13_hv_nmos w=10u l=0.5u ng=2
ibb gateb 0 {i_b}
cxb inb 0 {c_x}
vo_buffered outb 0 {v_out}

* buffered mirror, outputs through cascodes
gin_bc vdd inbc vin 0 1
xbc1 inbc gatebc 0 0 sg13_hv_nmos w=20u l=10u ng=2
xbc2 dbc gatebc 0 0 sg13_hv_nmos w=20u l=10u ng=2
xbc3 dbc gatebc 0 0 sg13_hv_nmos w=20u l=10u ng=2
xbcc2 outbc vcn dbc 0 sg13_hv_nmos w=20u l=1u ng=2
xbcc3 outbc vcn dbc 0 sg13_hv_nmos w=20u l=1u ng=2
xbcf vdd inbc gatebc 0 sg13_hv_nmos w=10u l=0.5u ng=2
ibbc gatebc 0 {i_b}
cxbc inbc 0 {c_x}
vo_buffered_cascode outbc 0 {v_out}

* test currents for the node capacitances, and holds that are raised to 1 F to
* keep the other node of the buffered mirror still
ia_plain 0 inp dc 0 ac 0
ia_input 0 inb dc 0 ac 0
ia_gate 0 gateb dc 0 ac 0
chold_in inb 0 1e-21
chold_gate gateb 0 1e-21

.control
* small-signal figures at i_op with no input capacitor
foreach ib 10 20 40 80
  alterparam i_b = {$ib}u
  reset
  op
  let gm_mirror = @n.xp2.nsg13_hv_nmos[gm]*1e6
  let gm_follower = @n.xbf.nsg13_hv_nmos[gm]*1e6
  let v_input = v(inb)
  let v_gate = v(gateb)
  if $ib = 10
    echo "mirror_gm_us = $&gm_mirror"
  end
  echo "follower_ib{$ib}_gm_us = $&gm_follower"
  echo "follower_ib{$ib}_input_v = $&v_input"
  echo "follower_ib{$ib}_gate_v = $&v_gate"

  if $ib = 10
    alter ia_plain acmag = 1
    ac lin 1 1meg 1meg
    let c_node = imag(1/v(inp))/(2*pi*frequency)*1e12
    echo "plain_node_pf = $&c_node"
    alter ia_plain acmag = 0
  end
  alter ia_input acmag = 1
  alter chold_gate = 1
  ac lin 1 1meg 1meg
  let c_node = imag(1/v(inb))/(2*pi*frequency)*1e12
  echo "follower_ib{$ib}_input_pf = $&c_node"
  alter ia_input acmag = 0
  alter chold_gate = 1e-21
  alter ia_gate acmag = 1
  alter chold_in = 1
  ac lin 1 1meg 1meg
  let c_node = imag(1/v(gateb))/(2*pi*frequency)*1e12
  echo "follower_ib{$ib}_gate_pf = $&c_node"
  alter ia_gate acmag = 0
  alter chold_in = 1e-21
end

* settling; the levels and times repeat those of the .param lines, and the
* tolerance is half an LSB of the stage 1 input (I_max/128)
set tolerance = 0.3125e-6
set t_up = 1e-6
set rise_end = 2.9995e-6
set t_down = 3e-6
set t_end = 5e-6
set tail_length = 100e-9
set step = 0.1e-9
foreach ib 10 20 40 80
  foreach cx 0 250 500 1000
    alterparam i_b = {$ib}u
    alterparam c_x = {$cx}f
    reset

    * copy error of the settled outputs at the two input levels
    dc iin 10u 30u 20u
    foreach group 1 2
      set mirrors = ( buffered buffered_cascode )
      set case = _ib{$ib}_cx{$cx}
      if $group = 1
        set mirrors = ( )
        if $ib = 10
          if $cx = 0
            set mirrors = ( plain plain_cascode )
          end
        end
        set case = ""
      end
      foreach mirror $mirrors
        let out = -i(vo_{$mirror})
        let error_low = (out[0]/20e-6 - 1)*100
        let error_high = (out[1]/60e-6 - 1)*100
        echo "{$mirror}{$case}_error_low_pct = $&error_low"
        echo "{$mirror}{$case}_error_high_pct = $&error_high"
      end
    end

    * time from the middle of each edge to the last sample outside the
    * tolerance about the mean of the last 100 ns before the next edge; a
    * window whose end is still outside the tolerance is given whole
    tran 0.1n 5u 0 0.1n
    foreach group 1 2
      set mirrors = ( buffered buffered_cascode )
      set case = _ib{$ib}_cx{$cx}
      if $group = 1
        set mirrors = ( )
        if $ib = 10
          if $cx = 0
            set mirrors = ( plain plain_cascode )
          end
        end
        set case = ""
      end
      foreach mirror $mirrors
        let out = -i(vo_{$mirror})

        let tail = (time ge $rise_end - $tail_length) * (time lt $rise_end)
        let final = mean(out*tail)/mean(tail)
        let late = (abs(out - final) gt $tolerance) * (time ge $t_up) * (time lt $rise_end)
        let up = (vecmax(late*time) - $t_up)*1e9
        if vecmax(late) = 0
          let up = 0
        end
        if vecmax(late*time) ge $rise_end - 2*$step
          let up = ($t_down - $t_up)*1e9
          echo "note: {$mirror}{$case} did not settle after the step up"
        end

        let tail = (time ge $t_end - $tail_length)
        let final = mean(out*tail)/mean(tail)
        let late = (abs(out - final) gt $tolerance) * (time ge $t_down)
        let down = (vecmax(late*time) - $t_down)*1e9
        if vecmax(late) = 0
          let down = 0
        end
        if vecmax(late*time) ge $t_end - 2*$step
          let down = ($t_end - $t_down)*1e9
          echo "note: {$mirror}{$case} did not settle after the step down"
        end

        echo "{$mirror}{$case}_up_ns = $&up"
        echo "{$mirror}{$case}_down_ns = $&down"
      end
    end
  end
end
.endc
.end
