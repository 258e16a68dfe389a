comparator and trim dac while calibrating: each device's share of the offset at mid-scale, in mV rms
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xcomparator inp vth vbl cal trp trn comp ib_comparator vdd vss ec_comparator
xdac t0 t1 t2 t3 t4 t5 cal trp trn ib_dac vdd vss ec_trim_dac
vss vss 0 0
vdd vdd 0 {vdd}

* vbl from the bias generator into the csa's replica of m1, as in the channel
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
vpd pd 0 0

* wire loads as in the channel; the synchroniser's input
cw_vbl vbl vss 0.3p
cw_trp trp vss 0.05p
cw_trn trn vss 0.05p
ccomp comp vss 20f

* the shaper's output: vbl plus the sweep, through its 1.1 kohm output filter
bsh shs 0 v = v(vbl) + v(dcn)
vdcn dcn 0 0
xrf shs inp vss sky130_fd_pr__res_high_po w=0.69 l=1.25
cf inp vss 1.6p
vvth vth vbl 2m

* searching at code 32
vcal cal 0 {vdd}
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
op
let vv = v(vdd)
let half = vv/2
set vv = "$&vv"
set half = "$&half"

* trip: coarse sweep, then bisection to under 1 uV over 5 mV
dc vdcn -40m 40m 0.5m
meas dc coarse when v(comp)=$half cross=1
let tlow = coarse - 2.5m
let thigh = coarse + 2.5m
set tlow = "$&tlow"
set thigh = "$&thigh"
set low = "$tlow"
set high = "$thigh"
repeat 13
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alter vdcn dc = $mid
  op
  if v(comp) > $half
    set high = "$mid"
  else
    set low = "$mid"
  end
end
let trip = ($low + $high)/2
set trip = "$&trip"
let trip_mv = $trip*1e3
echo "trip_mv = $&trip_mv"

* each device in turn: vth0 moved by 1 mV or a resistor by 1 %, the trip's shift times the kit's
* sigma for that device; the squares add up within each group
set first_pair = 0
set first_loads = 0
set later = 0
set dac_cells = 0
set dac_reference = 0

foreach d xp1a xp1b
  let v0 = @m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let v1 = v0 + 1m
  let sig = 10.89/sqrt(@m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let first_pair = $first_pair + part^2
  set first_pair = "$&first_pair"
  echo "first_pair_$d = $&part"
end

* res_high_po 0.35 x 12: body 1.01 %, head 10.6 % of its own value
foreach d xr1a xr1b
  let r0 = @r.xcomparator.{$d}.rbody[resistance]
  let r1 = r0*1.01
  set r0 = "$&r0"
  set r1 = "$&r1"
  set sig = "1.005"
  alter @r.xcomparator.{$d}.rbody[resistance] = $r1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @r.xcomparator.{$d}.rbody[resistance] = $r0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let first_loads = $first_loads + part^2
  set first_loads = "$&first_loads"
  echo "first_loads_body_$d = $&part"
  let r0 = @r.xcomparator.{$d}.rhead[resistance]
  let r1 = r0*1.01
  set r0 = "$&r0"
  set r1 = "$&r1"
  set sig = "10.65"
  alter @r.xcomparator.{$d}.rhead[resistance] = $r1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @r.xcomparator.{$d}.rhead[resistance] = $r0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let first_loads = $first_loads + part^2
  set first_loads = "$&first_loads"
  echo "first_loads_head_$d = $&part"
end

foreach d xbp1 xt1 xt2 xp2a xp2b xt3 xp3a xp3b xt4 xp4a xp4b xt5
  let v0 = @m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let v1 = v0 + 1m
  let sig = 10.89/sqrt(@m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xcomparator.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let later = $later + part^2
  set later = "$&later"
  echo "later_$d = $&part"
end

foreach d xbn1 xbn2
  let v0 = @m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8[delvto]
  let v1 = v0 + 1m
  let sig = 3.356/sqrt(@m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8[w]*@m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let later = $later + part^2
  set later = "$&later"
  echo "later_$d = $&part"
end

foreach d xn4a xn4b xn5
  let v0 = @m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let v1 = v0 + 1m
  let sig = 5.456/sqrt(@m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8_lvt[w]*@m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8_lvt[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xcomparator.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let later = $later + part^2
  set later = "$&later"
  echo "later_$d = $&part"
end

* res_high_po 0.35 x 20: body 0.779 %, head 10.6 % of its own value
foreach d xr2a xr2b xr3a xr3b
  let r0 = @r.xcomparator.{$d}.rbody[resistance]
  let r1 = r0*1.01
  set r0 = "$&r0"
  set r1 = "$&r1"
  set sig = "0.7786"
  alter @r.xcomparator.{$d}.rbody[resistance] = $r1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @r.xcomparator.{$d}.rbody[resistance] = $r0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let later = $later + part^2
  set later = "$&later"
  echo "later_body_$d = $&part"
  let r0 = @r.xcomparator.{$d}.rhead[resistance]
  let r1 = r0*1.01
  set r0 = "$&r0"
  set r1 = "$&r1"
  set sig = "10.65"
  alter @r.xcomparator.{$d}.rhead[resistance] = $r1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @r.xcomparator.{$d}.rhead[resistance] = $r0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let later = $later + part^2
  set later = "$&later"
  echo "later_head_$d = $&part"
end

foreach d xuh xu0 xu1 xu2 xu3 xu4 xu5
  let v0 = @m.xdac.{$d}.msky130_fd_pr__pfet_01v8[delvto]
  let v1 = v0 + 1m
  let sig = 5.856/sqrt(@m.xdac.{$d}.msky130_fd_pr__pfet_01v8[w]*@m.xdac.{$d}.msky130_fd_pr__pfet_01v8[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xdac.{$d}.msky130_fd_pr__pfet_01v8[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xdac.{$d}.msky130_fd_pr__pfet_01v8[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_cells = $dac_cells + part^2
  set dac_cells = "$&dac_cells"
  echo "dac_cells_$d = $&part"
end

foreach d xpu
  let v0 = @m.xdac.{$d}.msky130_fd_pr__pfet_01v8[delvto]
  let v1 = v0 + 1m
  let sig = 5.856/sqrt(@m.xdac.{$d}.msky130_fd_pr__pfet_01v8[w]*@m.xdac.{$d}.msky130_fd_pr__pfet_01v8[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xdac.{$d}.msky130_fd_pr__pfet_01v8[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xdac.{$d}.msky130_fd_pr__pfet_01v8[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_reference = $dac_reference + part^2
  set dac_reference = "$&dac_reference"
  echo "dac_reference_$d = $&part"
end

foreach d xbp1 xrt xra xrb xxp
  let v0 = @m.xdac.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let v1 = v0 + 1m
  let sig = 10.89/sqrt(@m.xdac.{$d}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xdac.{$d}.msky130_fd_pr__pfet_01v8_lvt[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xdac.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xdac.{$d}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_reference = $dac_reference + part^2
  set dac_reference = "$&dac_reference"
  echo "dac_reference_$d = $&part"
end

foreach d xbn1 xbn2
  let v0 = @m.xdac.{$d}.msky130_fd_pr__nfet_01v8[delvto]
  let v1 = v0 + 1m
  let sig = 3.356/sqrt(@m.xdac.{$d}.msky130_fd_pr__nfet_01v8[w]*@m.xdac.{$d}.msky130_fd_pr__nfet_01v8[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xdac.{$d}.msky130_fd_pr__nfet_01v8[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xdac.{$d}.msky130_fd_pr__nfet_01v8[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_reference = $dac_reference + part^2
  set dac_reference = "$&dac_reference"
  echo "dac_reference_$d = $&part"
end

foreach d xxn xdb xsb xdu xmu
  let v0 = @m.xdac.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let v1 = v0 + 1m
  let sig = 5.456/sqrt(@m.xdac.{$d}.msky130_fd_pr__nfet_01v8_lvt[w]*@m.xdac.{$d}.msky130_fd_pr__nfet_01v8_lvt[l]*1e12)
  set v0 = "$&v0"
  set v1 = "$&v1"
  set sig = "$&sig"
  alter @m.xdac.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $v1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @m.xdac.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $v0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_reference = $dac_reference + part^2
  set dac_reference = "$&dac_reference"
  echo "dac_reference_$d = $&part"
end

* res_high_po 0.35 x 35: body 0.589 %, head 10.6 % of its own value
foreach d xrx
  let r0 = @r.xdac.{$d}.rbody[resistance]
  let r1 = r0*1.01
  set r0 = "$&r0"
  set r1 = "$&r1"
  set sig = "0.5886"
  alter @r.xdac.{$d}.rbody[resistance] = $r1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @r.xdac.{$d}.rbody[resistance] = $r0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_reference = $dac_reference + part^2
  set dac_reference = "$&dac_reference"
  echo "dac_reference_body_$d = $&part"
  let r0 = @r.xdac.{$d}.rhead[resistance]
  let r1 = r0*1.01
  set r0 = "$&r0"
  set r1 = "$&r1"
  set sig = "10.65"
  alter @r.xdac.{$d}.rhead[resistance] = $r1
  set low = "$tlow"
  set high = "$thigh"
  repeat 13
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alter vdcn dc = $mid
    op
    if v(comp) > $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  alter @r.xdac.{$d}.rhead[resistance] = $r0
  let part = (($low + $high)/2 - $trip)*1e3*$sig
  let dac_reference = $dac_reference + part^2
  set dac_reference = "$&dac_reference"
  echo "dac_reference_head_$d = $&part"
end

let first_pair_mv = sqrt($first_pair)
let first_loads_mv = sqrt($first_loads)
let later_mv = sqrt($later)
let dac_cells_mv = sqrt($dac_cells)
let dac_reference_mv = sqrt($dac_reference)
let comparator_mv = sqrt($first_pair + $first_loads + $later)
let total_mv = sqrt($first_pair + $first_loads + $later + $dac_cells + $dac_reference)
print first_pair_mv first_loads_mv later_mv dac_cells_mv dac_reference_mv comparator_mv total_mv
.endc
.end
