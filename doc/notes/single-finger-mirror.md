# Wide single-finger mirror device gave half its expected current

## Symptom
In the first V-to-I cut, an output PMOS of 96 um drawn as one finger carried about half the current of its 12 um input device, against the ratio of 8 that was meant (operating point of the V-to-I alone, typical, schematic, a sizing run that was not kept).

## Cause
Not established. The device was far outside the finger widths that the kit's own cells use, and the model's behaviour there was not examined further.

## Fix
Every wide device is split into fingers of 5 um or less with ng (the mirror now uses 30u with ng=6 and 300u with ng=60). With fingers, the same operating-point run gave an output current close to the drawn ratio.
