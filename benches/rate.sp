Integrator count rate with an XSPICE comparator and event timing, current pulled out of IN
.param vcm=@vcm@ vrefl=@vrefl@ vrefh=@vrefh@ ibias=@ibias@ cload=@cload@ input_load=@input_load@
.param utp=@utp@ ltp=@ltp@ td=@td@ spacing=@spacing@ step=@step@ t_dump=@t_dump@
.param qref=@qref@ cf=@cf@ cin=@cin@ tau_load=@tau_load@

* benches/rate.py runs this deck once for each current, and sets before it: the current iin from
* the join, the current istep from tswitch on (the continuation to 2.6 uA), the reset's fall trst,
* the join tjoin, and loaded (1 with the request's input load on IN, 0 without).

* supply and bias
Vdd vdd 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias {ibias}
Vcm vcm 0 {vcm}
Vrefl vrefl 0 {vrefl}
Vrefh vrefh 0 {vrefh}
Vcalout cal_out vcm 0

* Reset falls once, with the same 1 ns edge as the controls. Through a bridge of its own the
* operating point failed gmin and source stepping at tt and fell back to a transient start.
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst + 1n} 0)

xdut vdd 0 ibias in out cal_out vcm vrefl vrefh rst inj_tie inj_dump inj_cal inj_high integrator
Cload out 0 {cload}

* Detector. The load joins IN only after RST has fallen. Until then an ideal follower holds it
* at IN's own voltage, so the join moves no charge, and the current starts at the join.
Vjoin join 0 pwl(0 0 {tjoin} 0 {tjoin + 1n} 1)
Idetector in 0 pwl(0 0 {tjoin} 0 {tjoin + 1n} {iin} {tswitch} {iin} {tswitch + 1n} {istep})
.if (loaded == 1)
Cdetector detector 0 {input_load}
Efollower follower 0 in 0 1
Sfollower follower detector join 0 opens_at_join
Sjoin detector in join 0 closes_at_join
.model opens_at_join sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
.model closes_at_join sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
.endif

* Comparator. hyst switches at its centre plus hyst rising and minus hyst falling, so its
* input range is made 0.2 mV wide about the centre to give a sharp step at UTP and LTP.
Acomparator out comparator_level comparator
.model comparator hyst(in_low={(utp + ltp)/2 - 1e-4} in_high={(utp + ltp)/2 + 1e-4} hyst={(utp - ltp)/2}
+ out_lower_limit=0 out_upper_limit=1 input_domain=1e-5 fraction=false)
Adelay [comparator_level] [cmp] comparator_delay
.model comparator_delay adc_bridge(in_low=0.5 in_high=0.5 rise_delay={td} fall_delay={td})

* Event timing, a one-shot chain with no clock. An event starts when the comparator is high and
* the lock from the previous start has cleared, 1/ceiling after it. The start pulse is held off
* while the lock's reset is high, so the latch never sees set and reset together.
Astart [cmp lock_b ready] start start_gate
Aready start_spaced ready ready_gate
Aspaced start start_spaced spacing_delay
Alock start start_spaced high_level low_level low_level lock lock_b latch
.model start_gate d_and(rise_delay=0.1n fall_delay=0.1n)
.model ready_gate d_inverter(rise_delay=0.01n fall_delay=0.01n)
.model spacing_delay d_buffer(rise_delay={spacing} fall_delay={spacing})

* the five steps: tie released, dump on, high, dump off, tie back and low
Aphase1 start phase1 phase1_delay
Aphase2 start phase2 phase2_delay
Aphase3 start phase3 phase3_delay
Aphase4 start phase4 phase4_delay
.model phase1_delay d_buffer(rise_delay={step} fall_delay={step})
.model phase2_delay d_buffer(rise_delay={2*step} fall_delay={2*step})
.model phase3_delay d_buffer(rise_delay={2*step + t_dump} fall_delay={2*step + t_dump})
.model phase4_delay d_buffer(rise_delay={3*step + t_dump} fall_delay={3*step + t_dump})
Atie start phase4 high_level low_level low_level tie_released tie latch
Adump phase1 phase3 high_level low_level low_level dump dump_b latch
Ahigh phase2 phase4 high_level low_level low_level high high_b latch
.model latch d_srlatch(sr_delay=0.1n enable_delay=0.1n set_delay=0.1n reset_delay=0.1n
+ rise_delay=0.1n fall_delay=0.1n ic=0)
Ahigh_level high_level one
Alow_level low_level zero
.model one d_pullup
.model zero d_pulldown

* The injector's controls reach the block through dac_bridge with 1 ns rise and fall times.
Acontrols [tie dump high low_level] [inj_tie inj_dump inj_high inj_cal] controls
.model controls dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
