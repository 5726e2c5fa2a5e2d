Bias copies of the running path at the wake
===========================================

The running path's copies of the start-up bias first had their drains straight on the nmos diodes of their mirrors. As the header turns on, vddr rises within a microsecond while the bias gate stays near vddr until the start-up's beta multiplier has started, so the copies' drains sat at 0 V with their gates at 3.4 V. The stress run at the fast corner measured 3.41 V from gate to drain.

An nmos cascode on the hold rail now sits under each copy, so the copy's drain stays high while the bias is not running.
