* ----------------------------------------------------------------------------
* osc.sp    Frequency and supply charge of ring_osc at every code
* ----------------------------------------------------------------------------

* CLK carries the clock input of phase_gen. Each run counts a fixed number of
* periods, so its stop time and its largest step follow the period that a
* shorter probe run finds. skip and periods must equal the options of the
* measurement that reads the records.

* Load
.param cload       = 5f

* Periods skipped, counted and run beyond the counted ones
.param skip        = 20
.param periods     = 6
.param spare       = 16

* Largest steps to a period, probe length in the last code's periods, and
* probe length and largest steps of the first code, doubled on each miss
.param steps       = 100
.param probe       = 6
.param probe_steps = 200
.param first_probe = 4u
.param tries       = 6

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

* The reference settles about a millisecond after EN rises from zero, so
* each run starts from an operating point that holds the bias lines near
* their own and the three ring nodes in a pattern that puts one stage out of
* step; the ring then runs from its first edge. osc_start shows the start
* from zero.
Vdd   VDD    0      {vdd}
Vss   VSS    0      0
Ven   EN_RUN VSS    {vdd}
Vstop EN     EN_RUN 0
Vosc4 OSC4   VSS    0
Vosc3 OSC3   VSS    0
Vosc2 OSC2   VSS    0
Vosc1 OSC1   VSS    0
Vosc0 OSC0   VSS    0

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

Xdut  EN OSC4 OSC3 OSC2 OSC1 OSC0 CLK VDD VSS ring_osc
Cload CLK VSS {cload}

* Operating point of the run
.nodeset v(xdut.y)=0.5 v(xdut.pb)=1.2 v(xdut.g)=1.0 v(xdut.x)=0.07
.nodeset v(xdut.pbs)=1.1 v(xdut.nbs)=0.5
.ic v(xdut.n1)=0 v(xdut.n2)=1.5 v(xdut.n3)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply      = {vdd}
.csparam enabled     = 0
.csparam skipped     = {skip}
.csparam counted     = {periods}
.csparam margin      = {spare}
.csparam run_steps   = {steps}
.csparam probe_count = {probe}
.csparam probe_split = {probe_steps}
.csparam probe_first = {first_probe}
.csparam probe_tries = {tries}

* The analysis runs from the control section alone, since ngspice in batch
* mode would run a .tran card a second time. Loop state lives in the const
* plot, and each run's plot is read by name and then destroyed. Fifteen
* digits keep apart the times of steps a fraction of a picosecond apart.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save clk vdd#branch

let half   = supply / 2
let period = 0
let off    = vector(32)
let code   = 0
while code < 32

  * Code bits
  let level = supply * (floor(code / 16) % 2)
  alter vosc4 dc = $&level
  let level = supply * (floor(code / 8) % 2)
  alter vosc3 dc = $&level
  let level = supply * (floor(code / 4) % 2)
  alter vosc2 dc = $&level
  let level = supply * (floor(code / 2) % 2)
  alter vosc1 dc = $&level
  let level = supply * (code % 2)
  alter vosc0 dc = $&level
  if code < 10
    set file = osc_0{$&code}.txt
  else
    set file = osc_{$&code}.txt
  end

  * Supply current with EN low
  let stop_level = -supply
  alter vstop dc = $&stop_level
  op
  set run = $curplot
  setplot const
  let off[code] = -{$run}.i(vdd) * 1e9
  destroy $run
  alter vstop dc = 0

  * Probe for the period, from the last code's period, doubled on a miss
  if period > 0
    let probe_time = enabled + probe_count * period
  else
    let probe_time = probe_first
  end
  let found   = 0
  let attempt = 0
  while attempt < probe_tries
    let probe_step = probe_time / probe_split
    tran $&probe_step $&probe_time 0 $&probe_step
    set run = $curplot

    * Rising samples at VDD/2. Parking a clock that sits at mid-rail may
    * make the first rise, so the period is taken from the second on.
    let last   = length(time) - 1
    let above  = v(clk) ge half
    let rising = above[1,last] gt above[0,last - 1]
    let after  = time[1,last]
    let rises  = mean(rising) * last
    let first  = vecmin(after + (1 - rising) * 2 * probe_time)
    let later  = rising * (after gt first)
    let second = vecmin(after + (1 - later) * 2 * probe_time)
    let final  = vecmax(after * rising)

    setplot const
    let found = {$run}.rises gt 3.5
    if found
      let period = ({$run}.final - {$run}.second) / ({$run}.rises - 2)
      let start  = {$run}.second
      break
    end
    let attempt = attempt + 1
    if attempt < probe_tries
      destroy $run
      let probe_time = 2 * probe_time
    end
  end

  * Counted run, or the last probe's record when the ring does not run.
  * The probe's second rise is the record's second too, and the rise that
  * ends the counted periods comes skip + periods - 1 periods after it.
  if found
    destroy $run
    let stop = start + (skipped + counted + margin - 1) * period
    let step = period / run_steps
    tran $&step $&stop 0 $&step
  else
    echo "code $&code: fewer than 4 rises of CLK in $&probe_time s"
    setplot $run
  end
  wrdata $file v(clk) i(vdd)
  destroy all
  setplot const
  let code = code + 1
end

* Largest supply current with EN low
let i_off_na = vecmax(off)
print i_off_na
.endc

.end
