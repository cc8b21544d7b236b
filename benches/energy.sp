* Converter energy: one normal-mode conversion and its reset, input in mid-window
* Every stage takes the trim code that size tdc predicts for the corner of the run.

.include xschem/energy_corners.spice

.param tb0=1 tb1=1 tb2=1 tb3=1 tb4=1 tb5=1
.param first_rise=200p pins_fall=5.2n clear_at=5.4n clear_width=256p
.csparam first_rise={first_rise}
.csparam clear_at={clear_at}

* In ngspice-45 an instance of more than 100 nodes leaves a node open that bears the
* name of a parameter, so the supply node is not called vdd.
vsupply tdc_vdd 0 {vdd}
vlines lines 0 {vdd}

* EDGES
* Each edge is a 10 ps ramp centred on its time. clear also clears at power-up, until
* 100 ps. The pins fall before clear, while the hold latches keep both chains high.
vstart start 0 pwl(0 0 {first_rise-5p} 0 {first_rise+5p} {vdd} {pins_fall-5p} {vdd}
+ {pins_fall+5p} 0)
vstop stop 0 pwl(0 0 {first_rise+energy_input-5p} 0 {first_rise+energy_input+5p} {vdd}
+ {pins_fall-5p} {vdd} {pins_fall+5p} 0)
vclear clear 0 pwl(0 {vdd} 95p {vdd} 105p 0 {clear_at-5p} 0 {clear_at+5p} {vdd}
+ {clear_at+clear_width-5p} {vdd} {clear_at+clear_width+5p} 0)

* TRIM LINES
* Every stage takes the same code. A low line switches its load in, so 1 leaves the bit out.
vtrim0 t0 0 {vdd*tb0}
vtrim1 t1 0 {vdd*tb1}
vtrim2 t2 0 {vdd*tb2}
vtrim3 t3 0 {vdd*tb3}
vtrim4 t4 0 {vdd*tb4}
vtrim5 t5 0 {vdd*tb5}

* CONVERTER
* Normal mode, reference code 0 (every rdcb line high), sample_clk and cal_edge low
xtdc start stop 0 0 0 0 clear lines lines lines lines lines lines lines lines lines lines
+ t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5
+ t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5
+ t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5
+ t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5  t0 t1 t2 t3 t4 t5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ start_q stop_q tdc_vdd 0 tdc

.control
set num_threads=1
save v(tdc_vdd) v(clear) v(xtdc.s16) v(xtdc.f16) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vsupply) v(corner_matches) v(corner_code)

* TIMES
* Taken before any analysis, so that every run can reach them, and before a reset
* re-reads the parameters that the runs below alter. The read comes after both edges
* have left the last stage at the slow corner with every trim load in.
let read_at = clear_at - 200p
let energy_start = first_rise - 50p
let end_at = 10n

* CORNER
* The generated table's sources give the number of its rows that match the process,
* supply and temperature of the run, and their trim code.
op
let matches = v(corner_matches)
if abs(matches - 1) > 0.01
  echo "error: $&matches rows of the corner table match this process, supply and temperature"
  quit 1
end
let code = v(corner_code)
set code = $&code

* CALIBRATED CODE, THEN EVERY TRIM LOAD IN
foreach run cal all_in
  strcmp other $run cal
  if $other = 0
    let remaining = $code
  else
    let remaining = 63
  end
  foreach bit 0 1 2 3 4 5
    let line = 1 - (remaining - 2*floor(remaining/2))
    alterparam tb$bit = $&line
    let remaining = floor(remaining/2)
  end
  reset

  * Steps of up to 20 ps read the energy within 0.2% of 5 ps steps at typical, in half
  * the time.
  tran 20p $&end_at
  let supply = v(tdc_vdd)[0]
  let half = supply/2
  let low = 0.2*supply
  let high = 0.8*supply

  * Both edges out of the last stage by the read. A net missing from the netlist leaves
  * its read at 0.
  let s16_read = 0
  let f16_read = 0
  meas tran s16_read find v(xtdc.s16) at=$&read_at
  meas tran f16_read find v(xtdc.f16) at=$&read_at
  if (s16_read lt high) + (f16_read lt high)
    echo "error: an edge has not left the last stage by the read, or s16 or f16 is missing ($run)"
    quit 1
  end

  * THERMOMETER COUNT
  * Every q resolved at the read, and no zero below a one
  let count = 0
  let bubbles = 0
  let previous = 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_read find v(q$k) at=$&read_at
    if (q_read gt low) * (q_read lt high)
      echo "error: q$k is unresolved at the read ($run)"
      quit 1
    end
    let one = q_read gt half
    let bubbles = bubbles + one*(1 - previous)
    let previous = one
    let count = count + one
  end
  if bubbles > 0
    echo "error: q is no thermometer code at the read ($run)"
    quit 1
  end

  * RESET
  * From clear's rising edge until the last stage's outputs and every q are low; the
  * last crossing is interpolated between samples.
  meas tran clear_edge when v(clear)=$&half rise=1
  let index = vector(length(time))
  let window = time gt clear_edge
  let idle = clear_edge
  foreach signal xtdc.s16 xtdc.f16 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    let outside = window * (v($signal) gt low)
    if vecmax(outside) > 0
      let i = vecmax(index * outside)
      if i >= length(time) - 1
        echo "error: $signal is still high at the end ($run)"
        quit 1
      end
      let fallen = time[i] + (low - v($signal)[i])*(time[i+1] - time[i])/(v($signal)[i+1] - v($signal)[i])
      if fallen > idle
        let idle = fallen
      end
    end
  end
  if idle <= clear_edge
    echo "error: nothing was high when clear rose ($run)"
    quit 1
  end
  if idle > end_at - 200p
    echo "error: the converter is not idle 200 ps before the end ($run)"
    quit 1
  end

  * ENERGY
  * The supply's charge from before the start edge until 100 ps after the reset is complete
  let energy_end = idle + 100p
  meas tran supply_charge integ i(vsupply) from=$&energy_start to=$&energy_end
  let energy = -supply_charge*supply*1e12
  let reset_ns = (idle - clear_edge)*1e9
  if $other = 0
    set energy_cal = $&energy
    set count_cal = $&count
    set reset_cal = $&reset_ns
  else
    set energy_all_in = $&energy
    set count_all_in = $&count
  end
end

echo "energy_pj = $energy_cal"
echo "energy_all_in_pj = $energy_all_in"
echo "count = $count_cal"
echo "count_all_in = $count_all_in"
echo "trim_code = $code"
echo "reset_ns = $reset_cal"

* The input lies about 7.5 LSB past stage 0's boundary, so 8 stages decide for start.
* The predicted code and the branches' offset in normal mode can move the count by one
* or two.
if ($count_cal < 6) + ($count_cal > 10)
  echo "error: a count of $count_cal is not in the middle of the code range (6 to 10)"
  quit 1
end
.endc

.end
