Model trim law with the design's base-emitter voltage
=====================================================

The model first took the part of VREF that scales with the trim code as VREF less k times the design's 0.6046 V, grown in proportion to absolute temperature. At the slow corner the base-emitter voltage of Q1 is 0.608 V at 27 C, and the drop across R2 grows about 5% faster than absolute temperature. Codes 0 and 31 then differed from the circuit by up to 1.87 mV at 2.2 V and -40 C, close to the 2 mV of model_agreement.

The model bench now measures the drop across R2 (the emitter node) at the centre code over the temperature sweep and fits it as a line about 27 C. The model's vbe and ptc come from that line, so the law keeps its form and the split is the circuit's own. The largest difference fell to 0.65 mV at the slow corner (``signoff sim signoff/pigvolt.toml model --corner slow``).
