# Mirror ratios off through model bins

A W=16 PMOS copy of a W=4 diode gave 3.3 times the current instead of 4, and the output mirrors were
off by a similar amount. The kit models are binned by finger width, so single wide fingers fall into
another bin than the reference. Every copy now uses the reference finger width with more fingers
(nf), which brought the follower current to 4.00 times the reference and the output current to 4.00
times the follower current.
