# SSB noise figure estimate above 14 dB

## Failure

The noise bench estimates the SSB noise figure at 17.3 dB at tt (signoff sim
of the noise bench, 2026-12-25), against a stretch target of 14 dB.

## Cause

The estimate averages sixteen frozen states of one LO period. Three parts
dominate it.

- The RF port is matched with a 50 ohm termination, so the source and the
  termination each reach the IF from the signal and the image band. That
  alone sets a floor of 6 dB.
- Near each LO crossing both switches conduct and the pair amplifies its own
  noise onto the IF. The crossing states give about three times the output
  noise of the switched states.
- The conversion gain from the source EMF to the IF is only about -1 dB, so
  the load resistors and the switches are referred to the input with little
  gain ahead of them.

A first version of the estimate took every generator at IF, where the gate
network sees the RF port through the 2 pF coupling capacitor. It read
21.5 dB because the mirror, the DAC and R_b then reached the gate almost
unattenuated. The generators ahead of the switches are now weighted as they
act at RF, on the switch tail, which a real mixer does.

## Fix

None in this release, since the row is a stretch row. A larger LO swing or a
faster crossing, a reactive match in place of the termination, and more gm
ahead of the switches would each lower the figure.
