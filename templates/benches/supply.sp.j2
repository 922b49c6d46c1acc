vddh vddh 0 {vdd}
* IREF as a current source from VDDH with 10 pF on its output. A PMOS mirror with a decoupled bias line stood
* here before, and the solver stalled on its bias node at isolation edges in 9 of 40 mismatch runs of the
* extracted channel's train; 100 pF of decoupling left 2 of those 9 stalled. With 1 pF on this source it stalled
* on the source's own node in one compliance run at slow, which runs through with 10 pF
iiref vddh iref {{ iref }}
ciref iref 0 10p
