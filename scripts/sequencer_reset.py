#!/usr/bin/env python3
import sys

import sequencer_icarus

if __name__ == "__main__":
    sys.exit(sequencer_icarus.main(
        sequencer_icarus.ROOT / "tb" / "wincyc_seq_reset_tb.sv", "unknown_outputs",
        "Run the sequencer's reset test in Icarus."))
