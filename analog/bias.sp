* Beta-multiplier bias and ratiometric pump reference
.subckt bias vdd vss en iref_pump ibias_vco ibias_amp

* enable inverter
Nen_p en_b en vdd vdd pmos_lvt nfin=1 l=20n $ drives two small gates
Nen_n en_b en vss vss nmos_lvt nfin=1 l=20n $ drives two small gates
Cw_en_b en_b vss {cwire}

* beta multiplier core
* The core is never switched off. Its 1.25 uA a branch is the standby trickle, so a wake only
* has to close the output switches and start the V/I amplifier.
Ncore_p1 gate_n gate_p vdd vdd pmos_lvt nfin=2 l=40n $ 2L for output resistance
Ncore_p2 gate_p gate_p vdd vdd pmos_lvt nfin=2 l=40n $ matches Ncore_p1
Ncore_n1 gate_n gate_n vss vss nmos_lvt nfin=2 l=40n $ unit device, weak inversion at 1.25 uA
Ncore_n2 gate_p gate_n degen vss nmos_lvt nfin=8 l=40n $ 4x unit, n Vt ln 4 across Rdegen
Rdegen degen vss {40k*rspread}
Cw_gate_n gate_n vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_degen degen vss {cwire}

* start-up
Rstart vdd kick {4meg*rspread}
Nkick_sense kick gate_n vss vss nmos_lvt nfin=1 l=20n $ pulls kick low once the core runs
Nkick gate_p kick gate_n vss nmos_lvt nfin=1 l=20n $ injects current only while kick is high
Cw_kick kick vss {cwire}

* settling window after start-up
* The timer fills from a copy of the core current once the kick has let go, so the window follows the core's own
* speed, and Ntimer_q holds it back on a slow supply ramp until vdd can drive the link. Each switch gate comes
* from one inverter straight off the timer, because a longer inverter chain on this slow ramp stops ngspice with
* a time step too small.
Ntimer_p timer_q gate_p vdd vdd pmos_lvt nfin=1 l=40n $ half the core branch charges the timer
Ntimer_q settle gate_n timer_q vdd pmos_lvt nfin=1 l=40n $ starves the timer while vdd is below gate_n plus a PMOS Vgs
Ntimer_rst settle kick vss vss nmos_lvt nfin=1 l=20n $ empties the timer while the kick is on
Ctimer settle vss {100f*cspread}
Nlink_inv_p link settle vdd vdd pmos_rvt nfin=1 l=20n $ weak pull-up, so the link opens first
Nlink_inv_n link settle vss vss nmos_lvt nfin=2 l=20n $ strong pull-down
Nrep_inv_p rep_on settle vdd vdd pmos_lvt nfin=2 l=20n $ strong pull-up, so the replica stops last
Nrep_inv_n rep_on settle vss vss nmos_rvt nfin=1 l=20n $ weak pull-down
Cw_settle settle vss {cwire}
Cw_timer_q timer_q vss {cwire}
Cw_link link vss {cwire}
Cw_rep_on rep_on vss {cwire}

* replica of the gate_n branch, eight times the core, drives Cfilter for the window
* Afterwards its diode is let go and Nrep_p pulls rep to vdd, which holds Nlink's gate 0.25 V below its source,
* so an lvt link that is fast at ss leaks almost nothing onto Cfilter at ff and 110 C.
Nrep_p rep gate_p vdd vdd pmos_lvt nfin=16 l=40n $ 8x Ncore_p1
Nrep_sw rep rep_on rep_n vss nmos_rvt nfin=16 l=20n $ drain switch, keeps Nrep_n saturated, rvt for low leakage
Nrep_n rep_n rep vss vss nmos_lvt nfin=16 l=40n $ 8x Ncore_n1
Nlink rep link mirror vss nmos_lvt nfin=4 l=20n $ 2 kohm, 1 ns with Cfilter
Cw_rep rep vss {cwire}
Cw_rep_n rep_n vss {cwire}

* output gate line
* 100k and 0.5 pF put a 3 MHz pole on the core noise before it reaches the oscillator.
Rfilter gate_n mirror {100k*rspread}
Cfilter mirror vss {0.5p*cspread}
Cw_mirror mirror vss {cwire}

* switched output mirrors
Nvco vco_d mirror vss vss nmos_lvt nfin=16 l=40n $ 8x the core unit
Nvco_sw ibias_vco en vco_d vss nmos_lvt nfin=4 l=20n $ drain switch, small drop at 10 uA
Namp amp_d mirror vss vss nmos_lvt nfin=8 l=40n $ 4x the core unit
Namp_sw ibias_amp en amp_d vss nmos_lvt nfin=4 l=20n $ drain switch, small drop at 5 uA
Cw_vco_d vco_d vss {cwire}
Cw_amp_d amp_d vss {cwire}

* quarter-supply reference, left on because it draws only 0.18 uA
Rset_top vdd vset {3meg*rspread}
Rset_bot vset vss {1meg*rspread}
Cw_vset vset vss {cwire}

* V/I amplifier, PMOS pair because the inputs sit at VDD/4
Ntail_sw tail_s en_b vdd vdd pmos_lvt nfin=4 l=20n $ enable switch, 4 mV drop
Ntail tail gate_p tail_s vdd pmos_lvt nfin=4 l=40n $ 2x the core current
Nin_a load vset tail vdd pmos_rvt nfin=2 l=40n $ rvt lifts the tail so Nin_b stays saturated
Nin_b amp_out sense tail vdd pmos_rvt nfin=2 l=40n $ matches Nin_a
Nload_a load load vss vss nmos_rvt nfin=2 l=40n $ rvt puts its drain near amp_out, low offset
Nload_b amp_out load vss vss nmos_rvt nfin=2 l=40n $ matches Nload_a
Namp_off amp_out en_b vss vss nmos_lvt nfin=1 l=20n $ holds Npump off in standby
Ccomp amp_out vss {100f*cspread}
Cw_tail_s tail_s vss {cwire}
Cw_tail tail vss {cwire}
Cw_load load vss {cwire}
Cw_amp_out amp_out vss {cwire}

* VDD/4 across Rpump, which matches R1
Npump iref_pump amp_out sense vss nmos_slvt nfin=16 l=40n $ slvt and wide keep its gate low
Rpump sense vss {35k*rspread}
Cw_sense sense vss {cwire}
.ends
