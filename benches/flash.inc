* SUPPLY AND REFERENCES
* The supply node is not called vdd (scripts/channel_netlist.py says why).
vsup supply 0 dc {vdd}
iirefl supply irefl dc 100u
vvcmref vcmref_src 0 0.65
rvcmref vcmref_src vcmref 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* CLOCK
* 500 MHz from a 50 ohm line with 30 ps edges.
vclk clk_src 0 pulse(0 {vdd} {clock_delay} 30p 30p {0.5/rate - 30p} {1/rate})
rclk clk_src clk 50
