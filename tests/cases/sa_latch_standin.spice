* ============================================================================
* sa_latch_standin.spice  Ideal stand-in of sa_latch for bench tests
* ============================================================================

* A test circuit, never a design: while CLK is high, ideal switches decide
* by the sign of the split against an offset after clock delays that the
* test sets, so every figure of the benches can be worked out by hand.
*   tdn, tdp  delay from CLK to the OUTN or OUTP pull-down
*   tres      delay from CLK falling to the reset pull-ups
*   offset    split (INP - INN) at which the decision changes
*   enable    0 keeps both outputs high
*   cclk      capacitance on CLK
*   rdown     on resistance of the OUTN and OUTP pull-downs

.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS

* clock load
CCLK   CLK   VSS  {cclk}

* delayed clocks, buffered so that CLK sees only its load
BBUF   buf   0    V = v(clk, vss)
TDN    buf   0    dlyn 0  Z0=50 TD={tdn}
RDN    dlyn  0    50
TDP    buf   0    dlyp 0  Z0=50 TD={tdp}
RDP    dlyp  0    50
TRES   buf   0    dlyr 0  Z0=50 TD={tres}
RRES   dlyr  0    50

* decision and reset controls
BCN    cn    0    V = {enable} * (v(dlyn) > v(vdd, vss) / 2 ? 1 : 0) * (v(clk, vss) > v(vdd, vss) / 2 ? 1 : 0) * (v(inp, inn) > {offset} ? 1 : 0)
BCP    cp    0    V = {enable} * (v(dlyp) > v(vdd, vss) / 2 ? 1 : 0) * (v(clk, vss) > v(vdd, vss) / 2 ? 1 : 0) * (v(inp, inn) < {offset} ? 1 : 0)
BCR    cr    0    V = v(dlyr) < v(vdd, vss) / 2 ? 1 : 0

* output switches
SDN    OUTN  VSS  cn  0  swdown
SDP    OUTP  VSS  cp  0  swdown
SRN    OUTN  VDD  cr  0  swup
SRP    OUTP  VDD  cr  0  swup
.model swdown  SW(VT=0.5 VH=0.1 RON={rdown} ROFF=1e12)
.model swup    SW(VT=0.5 VH=0.1 RON=1k      ROFF=1e12)

.ends sa_latch
