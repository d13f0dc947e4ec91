# rt16x16 stability and start-up

The macro contains no feedback amplifier and no self-biased block, so no stability or start-up row applies to it. Every analog block is a switched stage that a clock phase resets: the precharge restores the bitlines, the sense amplifier is a latch that regenerates only while SE is high and is held at VDD by its pull-ups otherwise, and the SE buffer is cleared by PCH_B in every precharge phase. None of them has a bias point that must be reached or a loop that could ring.

The only state held from power-up is in the bitcells, the output latches and the kit registers. Q is unknown after power-up until the first read, and the function bench counts Q moves only after that read.
