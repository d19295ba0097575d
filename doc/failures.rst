Design failures
===============

Each entry is a failure met while the stage was designed, with its cause and the fix that was made.
Figures come from the schematic unless an entry says otherwise.

