# Interleaved residue decks judged past the held values

The first crosstalk run at tt stopped with "A sampled -0.0 mV before B where a full-scale input was held". The deck ran two clk2 periods past the last held value, so it judged one more residue of each instance, on the level that the source kept after the train. The last B residue then followed an A sample at mid-scale.

Both residue decks now end three quarters of a clk2 period after the last sampling edge, which leaves room for its residue to be judged just under one period after the edge, and they judge no residue past that point. The crosstalk deck then read 0.0016 mV at tt over two B residues after each sign (`signoff sim signoff/joivane.toml crosstalk --corner tt` on this tree, 360 s of CPU), and 0.0049, 0.0031 and 0.0038 mV at ss_hot, ss_cold and ff_cold.
