# Runts when the outputs were held

## Symptom
The first power-down circuits left runts on the way down in the powerdown bench (four copies with en falling 0.61 ns apart, extracted core, schematic blocks, runs made while the circuits were being designed):

| Hold circuit | Worst pulse after en falls |
|---|---|
| one latch for each output, open while it and the leading phase are low, holding the first stage | 39% at typical, the last pulse of every output |
| the same, fdiv's latch open while fdiv and clk270 are low | 3.3% on fdiv at fast |
| a flip-flop for each output, holding the first stage, first latch's stack with the clocked gate at the bottom | 24.6% on clk180 at fast |
| the same with the clocked gate on top and the inner nodes precharged, bias clamped at the hold | 41% at slow, the last buffer held |
| the same, clamp moved to sleep | 10.8% at slow |
| hold on the output stage's pull-up, clamp at sleep (as built) | 48.2% at slow, 48.3% at typical, 48.8% at fast |
| the same with the head device widened from 20u to 40u | 38.7% at fast, the last buffer held |

## Causes
A latch open while its output is low must pass stop, set, and cut the first stage within the quarter period before the output's next rise; at typical the chain took about 125 ps against about 100 ps. fdiv's latch assumed that fdiv can only rise a quarter period after clk270 rises, but at fast the divider's delay (about 175 ps) passes half a clock period, so fdiv rose inside the open window. With the clocked device at the bottom of a stack, the inner node discharged while the window was shut and then shared its charge with the latch node when the top device opened, which set the hold in the middle of a high half. Clamping bias at the hold put the whole 70 fF coupling capacitor on the ring node of each held buffer, and gating the first stage changed its load too, so the ring's last cycles moved under the buffers that were still running. With the first stage gated from below, mid shared its charge with the node between the series devices while the ring still drove bias.

## Fix
Each output is held by a flip-flop on its own falling edge: the first latch takes stop while the output is high, the second passes it on while the output is low, so the hold acts at the start of a low half and has the rest of it to settle. The clocked device sits on top of each stack, the inner nodes are precharged while running, and stop or en heads the stacks so that a reset meets no fight. The hold cuts a 20 um head device in the output inverter's pull-up and pulls the output low, so the first stage keeps its load on the ring until sleep. fdiv has the same flip-flop and is held first, because clk0 must run until fdiv has fallen, and its hold is the four buffers' stop. The bias clamp and the opening of the self-bias path wait for sleep.

A stop that meets an edge of the first latch is resolved by keepers of ordinary strength; at slow, where fdiv's hold arrives close to clk0's fall, weak keepers took more than a half period to resolve. The keepers' pull-up is cut by sleep and their pull-down by stop, because the operating point with en low did not converge at slow with both left in.

The head device costs duty cycle, because it sits in series with the output pull-up: 48.3% at slow on the tuned bench against about 50% before. Widening it to 40u brought the outbuf_tran block deck from 48.0% to 49.8% at slow, but the hold inverter then needed about 200 ps to swing the head's gate at fast, and a stop that met clk270's fall in one copy let its next pulse rise before the head was off (sign-off run of that revision). The head stays at 20u.

The same flip-flop now also releases its output at the start of a low half: its first latch lets go only while mid is low, its output's start sequence has run and stop is low, and the second latch follows while mid is high. kick, not sleep, sets both latches and cuts their keepers' pull-ups, which keeps the held state the only operating point with en low, since kick is high whenever the IP sleeps. The note on short pulses at the start gives the release's attempts. The stop figures did not move with it: narrowest pulse after en falls 48.27, 48.08 and 48.60% at typical, slow and fast (powerdown bench, sign-off run of the start sequence's revision, extracted core).
