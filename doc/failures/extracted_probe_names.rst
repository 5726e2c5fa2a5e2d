No Q1 probe in the extracted core
=================================

With the extracted core in signoff/pigvolt.toml, the startup bench stopped at every run with "no such vector i_core", because ``@q.xdut.xcore.xq1a.qnpn13g2[ic]`` found no device. The extraction names the npn13G2 units by number (X161 and so on), and the number of a given unit changes with the layout.

``layout/extracted.py`` gives each extracted unit the name of a schematic unit on the same four nets, so the probe reads one Q1 unit, as on the schematic, and the benches are unchanged.
