# Design failures

Each note gives what failed, the cause and the fix. Figures are from the schematic with estimated wire loads unless a note says otherwise.

