Model enable short of full scale at 2.2 V
=========================================

The first model switched VREF on with a hyperbolic tangent of the supply about the start-up threshold. At the slow corner the fitted threshold is 1.67 V and the width 0.16 V, so at a 2.2 V supply the tangent still stood 0.14% short of one and the model read 1.7 mV low at every code. With the law error at code 31 this gave 3.42 mV against the 2 mV of model_agreement (``signoff sim signoff/pigvolt.toml model --corner slow``).

The enable is now a cubic step that reaches exactly one at the threshold plus one width. Its width is fitted from the 10% and 90% points of the same slow power-up, and the slow corner then agreed within 1.87 mV.
