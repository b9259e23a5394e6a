behavioural preamp with a cross-coupled load of known loop gain
* ----------------------------------------------------------------------------
* preamp_loop_ideal.sp  known answers for the preamp loop measurement
* ----------------------------------------------------------------------------
* Each output has a conductance g to 0.3 V and draws gc vt tanh(v/vt) set by
* the other output, so the loop gain is (gc/g)^2 at balance. The input pair
* is a transconductance gm on the input difference. An input offset moves
* the threshold, and a loop gain above one latches the outputs.

.param cm=0.25 g=10u gc=7u gm=60u vt=26m offset=0

VINP inp 0 {cm}
VINN inn 0 {cm}

BINP prep 0 i={-gm/2*tanh((v(inp)-v(inn)-offset)/0.1)*0.1}
BINN pren 0 i={gm/2*tanh((v(inp)-v(inn)-offset)/0.1)*0.1}
RLP  prep bias {1/g}
RLN  pren bias {1/g}
VB   bias 0 0.3
BCP  prep 0 i={gc*vt*tanh((v(pren)-0.3)/vt)}
BCN  pren 0 i={gc*vt*tanh((v(prep)-0.3)/vt)}

.include ../../bench/preamp_loop.inc

.end
