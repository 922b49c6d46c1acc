* measure whose crossing never occurs
vin in 0 pulse(0 1 1n 1n 1n 5n 20n)
rload in 0 1k

.tran 0.1n 20n
.meas tran t_rise when v(in)=0.5 rise=1
.meas tran t_never when v(in)=2 rise=1

.end
