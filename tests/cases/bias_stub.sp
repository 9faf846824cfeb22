* Stand-in bias with known start-up delays and supply current, for the bias bench's figures
* Parameters:
*   ibn_level, ibp_level   gate levels of the two lines once up (V)
*   ibn_delay, ibp_delay   time from en rising until each line comes up (s)
*   supply_ua              current drawn from the cell's supply (uA)

.subckt bias vdd vss en ibn ibp
* Each line comes up when an RC on en crosses half the supply, tau ln 2 after en.
rn en rn 1meg
cn rn vss {ibn_delay/0.693147/1e6}
rp en rp 1meg
cp rp vss {ibp_delay/0.693147/1e6}
bn ibn vss v={ibn_level}*0.5*(1 + tanh((v(rn) - v(vdd)/2)/1m))
bp ibp vss v=v(vdd) - {ibp_level}*0.5*(1 + tanh((v(rp) - v(vdd)/2)/1m))
isupply vdd vss {supply_ua*1u}
.ends
