* ----------------------------------------------------------------------------
* plate_widths.inc  VCM switch width of each plate driver
* ----------------------------------------------------------------------------
* The same widths as the top level's drivers, for testbenches that place
* drivers of their own.

.param wcm128=8u   wcm64=4u    wcm32=2u    wcm16=1u    wcm8=0.5u
.param wcm4=0.3u   wcm2=0.3u   wcmd1=0.3u  wcmd0=0.3u
