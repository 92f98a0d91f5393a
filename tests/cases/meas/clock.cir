* helvo_meas reference waveform: 250 MHz clock, 30 % duty, 1 mA load
* ============================================================================
* clock.cir : reference waveform for the helvo_meas tests
* ============================================================================
Vclk  clk 0   PULSE(0 1.8 1n 100p 100p 1.1n 4n)
Rclk  clk 0   10k
Vsup  sup 0   1.8
Rload sup 0   1.8k

.control
set num_threads=1
tran 50p 17.5n 0 50p
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) i(vsup)
.endc
.end
