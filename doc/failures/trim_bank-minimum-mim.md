# Smallest trim element under the minimum MIM area

The first drawn array failed DRC on MIM.f (minimum MIM area of 1.30 um2 per device) at both 0.28 Cu trim elements. They were cap_cmim of 1.14 x 1.14 um, the smallest width and length that the PCell accepts, which gives 1.2996 um2. The PCell does not check the area rule.

The element is now 1.15 x 1.15 um (1.32 um2, 0.29 Cu nominal). The trim solver takes the element values from the extracted array, so the step size itself needs no other change.
