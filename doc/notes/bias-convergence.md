# Bias: operating point with a self-biased amplifier tail

The core amplifier's tail was first a unit copy from g. With the core off the whole amplifier carried no
current, y had no DC path, and Newton could not leave that state (singular matrix at g, failures at 27 C
and -40 C even from good node sets). The tail is now a long hv pMOS gated by the enable (about 3 uA), and
the operating point converges directly from -40 to 125 C.

With en low at -40 C, the outputs x1 and x2 of the buffer amplifiers floated in the same way. They are now
held low by an nMOS while disabled.
