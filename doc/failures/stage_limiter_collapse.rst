Collapse through the stage limiter
==================================

With the common-source stage drawing through a copy of pgate, any overshoot of vref was followed by a collapse. Once out1 rose to cut the stage, vref fell through the divider, the core current fell with it, and the limiter starved the stage so that it could no longer lift vref. The core reached a near-dead state that only the re-arm path could leave, and at -40 C ngspice stopped in that state with a time step too small in Q1.

The limiter was removed, and the stage current depends on out1 alone. An out1 clamp first bounded the power-up overshoot, and the output stage hold replaced it (see the note on the output stage overshoot).
