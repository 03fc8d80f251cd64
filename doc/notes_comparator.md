# Comparator design notes

Failures met while designing the comparator and bias cells, each with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| Preamplifier tail out of headroom at ss_cold | A 48/0.5 um pfet_01v8 needs 1.15 V of source-gate voltage at 20 uA, ss and -40 C, which puts the pair's source above a 1.62 V supply | Input pair at L = 0.18 um (0.88 V), leaving 0.23 V for the tail |
| Preamplifier gain of 3.3 at tt and -40 C | At L = 0.15 um the pair's output conductance is 2.5 times that at L = 0.18 um and shunts the 15 kohm loads | L = 0.18 um and 24 kohm loads, for a gain of 4.0 to 7.0 |
| No latch operating point for .noise | With CLK held high the latch settles at DC with XP and XN at VDD and its input pair in triode, so the input-referred noise there means nothing | Latch noise from the integration-phase charge estimate, with pessimistic constants, referred through the measured preamplifier gain |
| ngspice control lines misread | `>` and `<` in a `let` are taken as output redirection, and a `meas ... val=` does not accept a vector | Comparisons written with `gt` and `lt`, and thresholds taken from a VDD/2 divider node with `when v(a)=v(b)` |
| First decision started from 0 V | The transient's operating point uses the dc value of a pwl source that also has one, not its value at time zero | The first decision comes 62.5 ns after the start, by which the -0.5 V step has settled; the dc value of 0 stays for .ac and .noise |
