# slicer_offset_mismatch, attempt 3: a fifth stage on 160 kOhm loads

## 1 Design

mt_slicer got a fifth preamplifier stage between the fourth stage and the latch, at half the current of the others (xmt5 at 0.25/0.13 um, 5 uA) with 160 kOhm loads, so that its output sat at vb and its gain was about 8. Its coupling capacitors xc5p and xc5n (95 fF) are released by azdb together with the threshold, since the threshold needs four stage delays to reach o4. The latch reads o5p and o5n. The release sequence, the threshold ladder, the pins and the nodes under the top level's nodeset are unchanged.

## 2 Cause

The four-stage design was read first on a copy of the slicoff deck with the code 0 tap moved to vss, so that one ramp reads the trip at zero threshold directly (five samples at tt, schematic). Its trips matched the slicoff samples within 0.03 mV. The levels left at the third and fourth stage inputs after the release came to under 0.05 mV at the input. The fourth stage's own offset (o4 with az high) came to -0.08 to +0.11 mV at the input, and the remainder, which the latch's offset leaves after the gain of about 170 to o4, to about -0.11 to +0.34 mV. Neither is ever stored. The fifth stage stores the fourth stage's offset and divides the latch's by its own gain.

## 3 Offset under mismatch

Run: `signoff sim` of slicoff at tt with five samples, schematic slicer, squarer and filter, 2026-12-21. The samples read as follows.

| Sample | offset_mv |
|---|---|
| 1 | -0.0624 |
| 2 | -0.0000 |
| 3 | +0.0937 |
| 4 | -0.0000 |
| 5 | +0.0001 |

The mean is +0.0063 mV and the sigma 0.0558 mV, so the 3 sigma band is -0.161 to +0.174 mV against -0.3 to 0.3 mV. Met.

## 4 Other rows

The slicer deck and the hold deck were run with `signoff sim`, nominal, schematic. The next table gives what finished.

| Corner | thr_err_pct | missed | false_windows | drift_mv |
|---|---|---|---|---|
| tt | 4.06 | 0 | 0 | not run |
| ss_cold | stopped | stopped | stopped | 0.00001 |

Note that the offset is read to steps of 0.031 mV, one clock of the code 1 ramp.

The supply current of the slicer deck rose by 4.4 uA at tt with the clock running after the release, and by 6.0 uA with az high (nominal, schematic), against 10 uA allowed.

## 5 Reading

The offset row was met, but at ss_cold the slicer deck stopped with a timestep too small at ibias at 692.5 ns in the code 4 ramp, on a rising clock edge, so slicer_threshold could not be judged there and the change was not kept. Just before the stop the latch's reset had kicked o5n to 1.23 V, 0.15 V above vdd, through the 160 kOhm load. An RC filter between ibias and the slicer's tail gates (100 kOhm, 150 fF) still stopped, at 567.5 ns, and 80 kOhm loads on the fifth stage ran through (attempt 4).
