Bottom-plate tap at the planned unit pitch
==========================================

The first unit cell of ``cdac`` was drawn at the planned pitch of 2.5 um, with a 0.14 um met3 surround, and had no room for its bottom-plate tap. Magic's capm.11 keeps any met3 that does not surround a capm 1.34 um from it, and a via2 on the plate must stay 0.1 um from its own capm (capm.8) with 0.025 um of met3 around it, so the plate must reach 0.405 um past the capm on the tap side. At 2.5 um that met3 comes within 1.095 um of the next unit's capm, on every side and at the corners (Magic's full rules on a 3 x 3 test array).

The tap is a met3 extension of 0.405 um below each capm, and the pitch is 2.95 um in both directions. That leaves 1.545 um from the tap to the next capm and a 1.95 um channel between capm edges, which holds the six met1 tracks that a pair of columns needs at 0.34 um, the pitch at which a via1 landing keeps 0.14 um from its neighbours. The array with its ring is 98.6 um square instead of about 85 um. The unit itself, its strap and the placement are as planned.
