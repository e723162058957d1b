# Buffer loop bench ran at 27 C at every corner

## Symptom
The first whole sign-off run gave no buffer_stability figure at the slow and fast corners. The tool reported that the deck ran at 27 C, not at the corner's temperature.

## Cause
benches/buffer_loop.sp carried its own `.temp 27` line for runs by hand, and it overrode the corner's temperature.

## Fix
The line was removed, so the sign-off tool sets the temperature. The phase margin is now 78.6, 70.7 and 78.2 degrees at typical, slow and fast (sign-off run, schematic). A run of the deck by hand takes ngspice's default of 27 C.
