* ----------------------------------------------------------------------------
* plate_widths.inc  VCM switch width of each plate driver
* ----------------------------------------------------------------------------
* The same widths as the top level's drivers, for testbenches that place
* drivers of their own. 2 um is the floor, because narrower VCM switches sit
* near threshold at slow_cold and their residue then follows the mismatch draw.

.param wcm128=8u   wcm64=4u    wcm32=2u    wcm16=2u    wcm8=2u
.param wcm4=2u     wcm2=2u     wcmd1=2u    wcmd0=2u
