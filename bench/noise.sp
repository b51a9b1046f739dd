noise: additive phase-noise floor of the input path (estimate from .noise)
.include $ROOT/spice/coqdiv8_inamp.sp
.include $ROOT/spice/coqdiv8_core.sp

vsupply vdd 0 {vdd}

* INPUT PATH, 1 GHZ 600 MVPP
* The 50 ohm source is noiseless because its noise belongs to the VCO and is
* not added by the divider. The same path gives the amplifier its own bias
* for the first .noise run.
vrf rf_source 0 dc 0 ac 1 sin(0 0.3 1g)
rsource rf_source rf_in 50 noisy=0
xamp rf_in 0 amp vdd 0 coqdiv8_inamp  ; PD low
xcore amp 0 d2 d4 d8 vdd 0 coqdiv8_core
cwamp amp 0 0.6f  ; wire from the amplifier to the core, from the extracted macro
* LATCH START STATE
* 1.5 V is high at every corner. A parameter here gives an .ic syntax error on
* subcircuit nodes in ngspice.
.ic v(xcore.m1)=1.5 v(xcore.mb1)=0 v(xcore.q1)=0 v(xcore.qb1)=1.5
.ic v(xcore.m2)=1.5 v(xcore.mb2)=0 v(xcore.q2)=0 v(xcore.qb2)=1.5
.ic v(xcore.m3)=1.5 v(xcore.mb3)=0 v(xcore.q3)=0 v(xcore.qb3)=1.5

* WIRES OF THE HELD STAGES
* The held stages are built from the schematic blocks, which carry no wires,
* so their output nets get the wiring capacitance of the same nets in the core.
* The figures are the sums of Magic's capacitors on each net in the core's
* extraction (signoff extract signoff/coqdiv8_core.toml coqdiv8_core).
.param wire_n1=10.1f wire_n2=5.6f wire_n2b=5.68f wire_ck=15.07f wire_ckb=14.93f

* SWITCHING POINTS
* Each stage kind with its input tied to its output sits at its own trip point.
xtripshared trip_shared trip_shared vdd 0 coqdiv8_clkgen_shared
xtrippre trip_pre trip_pre vdd 0 coqdiv8_clkgen_pre
xtripdrive trip_drive trip_drive vdd 0 coqdiv8_clkgen_drive

* LOADS OF THE HELD STAGES
* Each held stage drives what its output sees in the core: the rest of the
* clock generator, stage 1 and restorer 1, with the core's wires. The later
* stages and the phase selector would only slow every operating point.
.subckt held_stage1_load ck ckb vdd vss
xstage1 ck ckb q1 qb1 m1 mb1 vdd vss coqdiv8_div2 fingers=4
xrestore1 q1 qb1 ck2 ck2b vdd vss coqdiv8_restore
cck ck vss {wire_ck}
cckb ckb vss {wire_ckb}
.ends held_stage1_load

.subckt held_clock_load n1 n2 vdd vss
xpre n1 n2 vdd vss coqdiv8_clkgen_pre
xpass n1 n2b vdd vss coqdiv8_clkgen_pass
xdriveck n2 ck vdd vss coqdiv8_clkgen_drive
xdriveckb n2b ckb vdd vss coqdiv8_clkgen_drive
xequalck ckb ck vdd vss coqdiv8_clkgen_equal
xequalckb ck ckb vdd vss coqdiv8_clkgen_equal
xload ck ckb vdd vss held_stage1_load
cn2 n2 vss {wire_n2}
cn2b n2b vss {wire_n2b}
.ends held_clock_load

* SHARED STAGE HELD
vholdshared hold_shared 0 dc 0.3 ac 1  ; parked until its search
xsharedset hold_shared shared_n1 vdd 0 coqdiv8_clkgen_shared
csharedn1 shared_n1 0 {wire_n1}
xsharedload shared_n1 shared_n2 vdd 0 held_clock_load

* PRE-DRIVER HELD
vholdpre hold_pre 0 dc 0.3 ac 1  ; parked until its search
xpreload hold_pre pre_n2 vdd 0 held_clock_load

* OUTPUT PAIR HELD
* The equaliser gates are held at the CK/CKB crossing voltage instead of
* being cross-coupled, because the coupled pair can latch CK and CKB to the
* rails at DC and the noise would then read near kT/C.
vholddrive hold_drive 0 dc 0.3 ac 1  ; parked until its search
vcross cross 0 dc 0.9
xdrvck hold_drive drv_ck vdd 0 coqdiv8_clkgen_drive
xdrvckb hold_drive drv_ckb vdd 0 coqdiv8_clkgen_drive
xdrvequalck cross drv_ck vdd 0 coqdiv8_clkgen_equal
xdrvequalckb cross drv_ckb vdd 0 coqdiv8_clkgen_equal
xdrvload drv_ck drv_ckb vdd 0 held_stage1_load

.control
set wr_singlescale
set wr_vecnames
* The noise vectors must be listed too, or .noise saves nothing.
save amp xcore.xclkgen.n1 xcore.xclkgen.n2 xcore.ck xcore.ckb trip_shared trip_pre trip_drive
save shared_n1 pre_n2 drv_ck
* x2 and x8 are the two segments of Rf in the extracted bias network, by
* Magic's numbering.
save onoise_spectrum inoise_spectrum onoise_total inoise_total onoise_total_r.xamp.xbias.x2.rbody onoise_total_r.xamp.xbias.x8.rbody

* TRIP POINTS
op
let trip_shared_v = v(trip_shared)
let trip_pre_v = v(trip_pre)
let trip_drive_v = v(trip_drive)

* TRANSIENT OF THE WHOLE PATH
tran 1p 12n 0 1p
meas tran t_cross_a when v(xcore.ck)=v(xcore.ckb) cross=17
meas tran t_cross_b when v(xcore.ck)=v(xcore.ckb) cross=18
meas tran v_cross_a find v(xcore.ck) at=t_cross_a
meas tran v_cross_b find v(xcore.ck) at=t_cross_b
let cross_v = (v_cross_a + v_cross_b)/2
linearize amp xcore.xclkgen.n1 xcore.xclkgen.n2 xcore.ck xcore.ckb
let path_amp = v(amp)
let path_n1 = v(xcore.xclkgen.n1)
let path_n2 = v(xcore.xclkgen.n2)
let path_ck = v(xcore.ck)
let path_ckb = v(xcore.ckb)
wrdata noise_tran.txt path_amp path_n1 path_n2 path_ck path_ckb

* SWITCHING POINTS OF THE HELD STAGES
* Each input is searched for the level that puts the stage output at the
* crossing voltage of that node, which is the trip point of the stage it
* drives, or the CK/CKB crossing for the output pair.
* Every step is an operating point solved afresh, as the .noise runs are. A DC
* sweep solved each point from the one before, and with the whole core of the
* transient path in the deck every point then fell back to gmin stepping.
* A held stage near its switching point leaves its latch loads balanced with
* their clocks near mid-rail, which is slow to solve, and three such blocks in
* one operating point failed gmin and source stepping at ff, -40 C, 1.98 V.
* So only one held stage leaves its parking level at a time. Parked at 0.3 V,
* a stage's output sits at a rail.
alter vcross dc = tran1.cross_v
setplot const
let target_shared = op1.trip_pre_v
let target_pre = op1.trip_drive_v
let target_drive = tran1.cross_v
let hold_shared = 0
let hold_pre = 0
let hold_drive = 0
let low = 0
let high = 0
let low_error = 0
let high_error = 0
let error = 0
let park = 0.3

* The control language reads > and < as redirections, so comparisons are words.
* Eleven halvings of the 1.1 V bracket leave 0.54 mV, and a straight line
* between its ends resolves the level to well under a millivolt at the output.
foreach stage shared pre drive
  let low = park
  let high = 1.4
  alter vhold$stage dc = $&high
  op
  let out_shared = v(shared_n1)
  let out_pre = v(pre_n2)
  let out_drive = v(drv_ck)
  let high_error = out_$stage - target_$stage
  destroy
  setplot const
  alter vhold$stage dc = $&low
  op
  let out_shared = v(shared_n1)
  let out_pre = v(pre_n2)
  let out_drive = v(drv_ck)
  let low_error = out_$stage - target_$stage
  destroy
  setplot const
  if (low_error le 0) or (high_error ge 0)
    echo error: the held $stage stage does not reach its crossing voltage between 0.3 and 1.4 V
    quit 1
  end
  repeat 11
    let mid = (low + high)/2
    alter vhold$stage dc = $&mid
    op
    let out_shared = v(shared_n1)
    let out_pre = v(pre_n2)
    let out_drive = v(drv_ck)
    let error = out_$stage - target_$stage
    if error gt 0
      let low = mid
      let low_error = error
    else
      let high = mid
      let high_error = error
    end
    destroy
    setplot const
  end
  let hold_$stage = low + (high - low)*low_error/(low_error - high_error)
  alter vhold$stage dc = $&park
end

* OUTPUT NOISE OF EACH STAGE, 10 MHZ TO 10 GHZ
* Each held stage is at its switching point alone, with the others parked.
let op_amp = 0
let op_n1 = 0
let op_n2 = 0
let op_ck = 0
op
let op_amp = v(amp)
noise v(amp) vrf dec 50 10meg 10g 1
let rf_noise = onoise_total_r.xamp.xbias.x2.rbody + onoise_total_r.xamp.xbias.x8.rbody
print onoise_total rf_noise > noise_rf.txt
setplot previous
wrdata noise_amp.txt onoise_spectrum

alter vholdshared dc = $&hold_shared
op
let op_n1 = v(shared_n1)
noise v(shared_n1) vholdshared dec 50 10meg 10g
setplot previous
wrdata noise_n1.txt onoise_spectrum
alter vholdshared dc = $&park

alter vholdpre dc = $&hold_pre
op
let op_n2 = v(pre_n2)
noise v(pre_n2) vholdpre dec 50 10meg 10g
setplot previous
wrdata noise_n2.txt onoise_spectrum
alter vholdpre dc = $&park

alter vholddrive dc = $&hold_drive
op
let op_ck = v(drv_ck)
noise v(drv_ck) vholddrive dec 50 10meg 10g
setplot previous
wrdata noise_ck.txt onoise_spectrum

* OPERATING POINTS OF THE MEASURED NODES
print op1.trip_shared_v op1.trip_pre_v op1.trip_drive_v tran1.cross_v const.op_amp const.op_n1 const.op_n2 const.op_ck > noise_bias.txt
.endc
.end
