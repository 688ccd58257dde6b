# Design failures

Each entry is a design that did not work in simulation, with its cause and the fix. Figures come
from the schematic unless an entry says otherwise.

