# The first reference edge after a pause is 176 ps late

In the first agreement run at tt_1v20_25c the reference started after 30 ns without edges. Its first edge reached `edge` 1.184 ns after the source's, and the next three 1.008 ns after theirs, within 0.5 ps of each other. The model had placed the first injection at the settled phase from a map measured with single edges after the same pause, so the IP started 170 ps off and pulled in at the hold range of about 40 ps a cycle.

The cause in the delay line or the pulse logic was not traced. The map and the IP's settling runs now keep the reference running with injection held off, and the measured edge follows the last one by a reference period within half a ring period, as in operation, where the reference runs through calibration with the window held off. A bench that starts the reference from a pause meets the same offset on its first edge.
