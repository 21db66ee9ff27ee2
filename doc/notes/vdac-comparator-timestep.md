# Transient aborts with the comparator as load

With the clocked window_comparator loading vref, vlo and vhi, the vdac deck stopped at a clock edge with
"Timestep too small ... trouble with node en" (sometimes code5). It happened at tt with a maximum step of 20 ps and
at ff whatever else was changed while the clock came from an lvt inverter, including gear integration, 1 fF on the driven inputs and an ideal en source.
With fixed voltages instead of the DAC, the comparator alone failed the same way in the same deck, while the
comparator's own bench ran. We did not find the cause.

Driving the comparator clock from an rvt inverter, as its own bench does, instead of an lvt one, together with a
maximum step of 5 ps, lets the deck run at tt, ss and ff and at the temperature and supply crossings. Any deck that
clocks the comparator through an lvt inverter should be watched for the same abort.
