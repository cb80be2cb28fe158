Controller current in reads
===========================

The first read-phase figure of the routed controller was 158.2 uA at typ and 1.2 V (189.9 uW). With the core at 180 to 200 uA, the controller can take about 40 uA of the specification's 250 uA for reads.

Cause
-----

Clock tree synthesis balanced the ungated sinks (reset synchroniser, READY register, clock gate) against the gated tree with ten ``sg13g2_buf_8`` delay buffers on CLK, which drew 86 uW after READY, and the tree buffers above them 29 uW. Q, which toggles on every read, drove another 54 uW of buffers and logic that the search ignores after READY.

An AND of Q with the search state did not help at first. Synthesis folded it into the logic behind it (206.1 uW), and a ``keep`` attribute on its output kept the gates but left them unused (199.3 uW).

Fix
---

The decision hold gate is a module of its own with ``keep_hierarchy``, so Q stops at eight AND gates after READY (126.7 uA, but setup at the slow corner 19 ps short). Clock tree synthesis then builds a tree for the gated clock only, with no latency balancing, and CLK drives the clock inverters of the ungated sinks directly. Hold repair covers the skew on the paths from the synchroniser, which switch only at reset. The run of ``python3 flow/run.py`` on 4c4d69b gave 27.2 uA (32.7 uW), with 0.146 ns of setup slack at the slow corner and 0.143 ns of hold slack at the fast corner.
