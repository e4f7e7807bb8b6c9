#!/usr/bin/env python3
import sys

import sequencer_icarus

if __name__ == "__main__":
    sys.exit(sequencer_icarus.main(
        sequencer_icarus.ROOT / "tb" / "wincyc_seq_tb.sv", "failures",
        "Run the sequencer's self-checking testbench in Icarus."))
