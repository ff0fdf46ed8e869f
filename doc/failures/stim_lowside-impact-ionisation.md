# Electrode current above the DAC's: impact ionisation in SWD

The first pulse_rc run at tt gave phase charges of 112.9 nC and 119.5 nC, and the DNL bench gave 0.40 LSB DNL
and 1.09 LSB INL with no mismatch at all, although the DAC's own current was correct to 0.1%.

Cause: SWD's gate sits at VHL, so SWD saturates and holds DT near 3.3 V whenever the DAC-side terminal is
higher. It then carries everything above DT: up to 6 V after the handover and up to 5 V early in phase 1. The
kit's nfet_g5v0d10v5 model drives drain-to-body impact-ionisation current that grows steeply with that voltage.
An operating point of one 120 um device at 1.125 mA gave 0.8% of the drain current at 3.9 V, 8% at 4.9 V and
38% at 5.8 V, nearly independent of L from 0.5 to 4 um. That current leaves the electrode through the substrate
without passing the DAC. After the handover it raised the electrode current to 1.55 mA.

Fix: each SWD sits in its own isolated p-well, tied to DT by a well switch while the SWD is on and to ground
while it is off (the electrode can then sit below DT). The impact-ionisation current now returns to DT and
passes the DAC, which alone sets the electrode current. The DNL bench then gave 0.0013 LSB DNL and
0.0039 LSB INL at tt with no mismatch.
