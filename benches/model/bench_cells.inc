* Bench-only kit cells of the model's block decks
* Every deck places this include after the blocks of the whole circuit, so the kit draws
* the blocks' mismatch in the same order as in the modulator.

xbclk clk clk_src vbench 0 sg13g2_buf_1
