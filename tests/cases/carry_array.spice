* ----------------------------------------------------------------------------
* carry_array.spice  ideal capacitors in place of the array, for carry.sp
* ----------------------------------------------------------------------------
* Each plate is its binary weight in units of cu plus an error e of its own in
* units. C128 and C64 stand at trim code 4, so they are whole here.

.param cu=8f e128=0 e64=0 e32=0 e16=0 e8=0 e4=0 e2=0 ed1=0 ed0=0

.subckt cap_array TOP B128 B64 B32 B16 B8 B4 B2 BD1 BD0 MERGE TR128_0 TR128_1 TR128_2 TR64_0 TR64_1 TR64_2 VDD VSS
C128 TOP B128 {(128 + e128)*cu}
C64  TOP B64  {(64 + e64)*cu}
C32  TOP B32  {(32 + e32)*cu}
C16  TOP B16  {(16 + e16)*cu}
C8   TOP B8   {(8 + e8)*cu}
C4   TOP B4   {(4 + e4)*cu}
C2   TOP B2   {(2 + e2)*cu}
CD1  TOP BD1  {(1 + ed1)*cu}
CD0  TOP BD0  {(1 + ed0)*cu}
CP   TOP VSS  50f
.ends cap_array
