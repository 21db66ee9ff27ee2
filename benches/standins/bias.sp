* Stand-in: ideal current sinks
.subckt bias vdd vss en iref_pump ibias_vco ibias_amp
Ipump iref_pump vss 5u
Ivco ibias_vco vss 10u
Iamp ibias_amp vss 5u
.ends
