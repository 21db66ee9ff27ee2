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

* output gate line
* 100k and 0.5 pF put a 3 MHz pole on the core noise before it reaches the oscillator.
Rfilter gate_n mirror {100k*rspread}
Cfilter mirror vss {0.5p*cspread}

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

* VDD/4 across Rpump, which matches R1
Npump iref_pump amp_out sense vss nmos_slvt nfin=16 l=40n $ slvt and wide keep its gate low
Rpump sense vss {35k*rspread}
Cw_sense sense vss {cwire}
.ends
