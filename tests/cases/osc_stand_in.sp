* ----------------------------------------------------------------------------
* osc_stand_in.sp    Behavioural ring_osc of known frequency and charge
* ----------------------------------------------------------------------------

* The clock runs at f_base + f_step * code. Each node below swings between
* the rails through conductances that draw all of its charge from VDD, so
* that the charge of a period is VDD times c_fixed + c_unit * code plus the
* load on CLK. The clock stops low while EN is low or before t_alive, and
* with EN low the block draws ioff_base + ioff_step * code.

* Each conductance gives its node a time constant of tau_share periods, and
* CLK its time constant with a load of c_clk. A time constant far below the
* timestep would set the trapezoidal method ringing, which is no fault of
* the bench.
.param f_base    = 0.27meg
.param f_step    = 0.1meg
.param c_fixed   = 10f
.param c_unit    = 1f
.param c_clk     = 5f
.param tau_share = 0.01
.param g_floor   = 1p
.param t_alive   = 0
.param ioff_base = 0.2n
.param ioff_step = 0.01n

.subckt ring_osc EN OSC4 OSC3 OSC2 OSC1 OSC0 CLK VDD VSS

* Code
Bbit0 BIT0 VSS V = v(OSC0,VSS) > v(VDD,VSS) / 2 ? 1 : 0
Bbit1 BIT1 VSS V = v(OSC1,VSS) > v(VDD,VSS) / 2 ? 1 : 0
Bbit2 BIT2 VSS V = v(OSC2,VSS) > v(VDD,VSS) / 2 ? 1 : 0
Bbit3 BIT3 VSS V = v(OSC3,VSS) > v(VDD,VSS) / 2 ? 1 : 0
Bbit4 BIT4 VSS V = v(OSC4,VSS) > v(VDD,VSS) / 2 ? 1 : 0
Bcode CODE VSS V = v(BIT0,VSS) + 2 * v(BIT1,VSS) + 4 * v(BIT2,VSS) + 8 * v(BIT3,VSS) + 16 * v(BIT4,VSS)

* Frequency in MHz, and phase held at -1 while the clock stops
Bfreq  FREQ  VSS V = (f_base + f_step * v(CODE,VSS)) / 1meg
Bphase PHASE VSS V = v(EN,VSS) > v(VDD,VSS) / 2 && time >= t_alive ? sin(2 * pi * v(FREQ,VSS) * 1meg * time) : -1
Bup    UP    VSS V = 0.5 * (1 + tanh(40 * (v(PHASE,VSS) - 0.3)))
Bdown  DOWN  VSS V = 0.5 * (1 + tanh(40 * (-v(PHASE,VSS) - 0.3)))

* Conductance per farad over 1e6, the frequency over tau_share
Brate  RATE  VSS V = v(FREQ,VSS) / tau_share

* Clock
Bclk_up   VDD CLK I = c_clk * 1meg * v(RATE,VSS) * v(UP,VSS) * v(VDD,CLK)
Bclk_down CLK VSS I = (c_clk * 1meg * v(RATE,VSS) * v(DOWN,VSS) + g_floor) * v(CLK,VSS)

* Fixed node
Bint_up   VDD INT I = c_fixed * 1meg * v(RATE,VSS) * v(UP,VSS) * v(VDD,INT)
Bint_down INT VSS I = (c_fixed * 1meg * v(RATE,VSS) * v(DOWN,VSS) + g_floor) * v(INT,VSS)
Cint      INT VSS {c_fixed}

* Bank, each node held low while its bit is clear
Bn0_up   VDD N0 I = c_unit * 1meg * v(RATE,VSS) * v(UP,VSS) * v(BIT0,VSS) * v(VDD,N0)
Bn0_down N0 VSS I = (c_unit * 1meg * v(RATE,VSS) * (v(DOWN,VSS) * v(BIT0,VSS) + 1 - v(BIT0,VSS)) + g_floor) * v(N0,VSS)
Cn0      N0 VSS {c_unit}
Bn1_up   VDD N1 I = 2 * c_unit * 1meg * v(RATE,VSS) * v(UP,VSS) * v(BIT1,VSS) * v(VDD,N1)
Bn1_down N1 VSS I = (2 * c_unit * 1meg * v(RATE,VSS) * (v(DOWN,VSS) * v(BIT1,VSS) + 1 - v(BIT1,VSS)) + g_floor) * v(N1,VSS)
Cn1      N1 VSS {2 * c_unit}
Bn2_up   VDD N2 I = 4 * c_unit * 1meg * v(RATE,VSS) * v(UP,VSS) * v(BIT2,VSS) * v(VDD,N2)
Bn2_down N2 VSS I = (4 * c_unit * 1meg * v(RATE,VSS) * (v(DOWN,VSS) * v(BIT2,VSS) + 1 - v(BIT2,VSS)) + g_floor) * v(N2,VSS)
Cn2      N2 VSS {4 * c_unit}
Bn3_up   VDD N3 I = 8 * c_unit * 1meg * v(RATE,VSS) * v(UP,VSS) * v(BIT3,VSS) * v(VDD,N3)
Bn3_down N3 VSS I = (8 * c_unit * 1meg * v(RATE,VSS) * (v(DOWN,VSS) * v(BIT3,VSS) + 1 - v(BIT3,VSS)) + g_floor) * v(N3,VSS)
Cn3      N3 VSS {8 * c_unit}
Bn4_up   VDD N4 I = 16 * c_unit * 1meg * v(RATE,VSS) * v(UP,VSS) * v(BIT4,VSS) * v(VDD,N4)
Bn4_down N4 VSS I = (16 * c_unit * 1meg * v(RATE,VSS) * (v(DOWN,VSS) * v(BIT4,VSS) + 1 - v(BIT4,VSS)) + g_floor) * v(N4,VSS)
Cn4      N4 VSS {16 * c_unit}

* Draw while stopped
Boff VDD VSS I = v(EN,VSS) > v(VDD,VSS) / 2 ? 0 : ioff_base + ioff_step * v(CODE,VSS)

.ends ring_osc
