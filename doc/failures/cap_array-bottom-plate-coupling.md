# Bottom plates coupled through the Metal4 tracks

The first drawn array spread every capacitor over the whole core, so each row held up to nine bottom-plate nets and nine Metal4 tracks ran under every plate. The extracted netlist had 328 fF between B128 and B64 and 208 fF between B64 and B32. With that array the convert testbench at typ read a settled error of C128's bottom plate of 0.41 mV and a VCM deviation of 0.57 mV (0.10 and 0.11 mV on the schematic), because each move of C128 pulled the plates held at VCM through their drivers.

The array now fills whole row pairs with one capacitor (C128, C64, C128, C128 and C64, C128 and C64, C32, then the small capacitors and the sub-DAC in the two middle rows), so a track runs under its own plates almost everywhere. Each row and its point mirror hold the same capacitor, so the centroids still coincide. B128 to B64 fell to 125 fF. Most of the rest came from the B128 and B64 tracks running 0.21 um apart in the mixed rows and from plates 0.4 um apart where rows of the two capacitors meet. The tracks of a row are now spread up to 1.2 um apart, the plates are the PCell's own 3.4 um (0.6 um apart), and the buses sit at a 1.4 um pitch, which leaves 70 fF between B128 and B64 and 591 fF of wiring in all (721 fF with the first row placement).
