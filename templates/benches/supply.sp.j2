vddh vddh 0 {vdd}
* IREF as a current source from VDDH with 1 pF on its output. A PMOS mirror with a decoupled bias line stood here
* before, and the solver stalled on its bias node at isolation edges in 9 of 40 mismatch runs of the extracted
* channel's train; 100 pF of decoupling left 2 of those 9 stalled, and both ran through with this source
iiref vddh iref {{ iref }}
ciref iref 0 1p
