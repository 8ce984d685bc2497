* jarlo_div: pulse-swallow divider N = 4P + S (S <= P), N 14-18 (P 3-4, S 0-3), for the Jarlo clock PLL.
* Ports (the contract): vdd vss ck rst p0 p1 p2 s0 s1 fdiv. p2..p0 = P (011 or 100), s1 s0 = S.
*
* jarlo_presc divides ck by 5 while mc is low and by 4 while it is high; jarlo_divcnt counts its output
* (program counter, modulo P) and holds mc low in S of the P states, so one fdiv period is
* S*5 + (P-S)*4 = 4P + S ck periods. fdiv is the counter's terminal state, retimed by a TSPC flop on the
* prescaler's falling output edge (itself one flop after a ck edge), so its edge carries the ring's jitter
* plus a few gates; it is high for one prescaler cycle (4 or 5 ck: 0.8-1.4 ns over 3.5-5 GHz).
*
* rst high parks the prescaler (state 0,0,!mc: the state just after a modulus decision) and the counter
* (state 11, the fdiv state) with fdiv low. Release: the first ck rising edge e0 that sees rst low starts
* the prescaler; the first fdiv rising edge comes at ck edge e0 + (N-1) periods plus the clock-to-fdiv delay,
* that is between (N-1)*Tck and N*Tck after rst falls, the same for every N (the bench measures it).
* p0 and p1 are not used: P = 3 and P = 4 differ in p2.
*
* Devices: jarlo_presc 39, jarlo_divcnt 60.
.subckt jarlo_div vdd vss ck rst p0 p1 p2 s0 s1 fdiv
xpre vdd vss ck mc ckp rst jarlo_presc
xcnt vdd vss ckp rst p2 s0 s1 mc fdiv jarlo_divcnt
* wire load of the two local nets between the leaves
cmc mc vss {0.15f*wire}
cckp ckp vss {0.15f*wire}
.ends jarlo_div
