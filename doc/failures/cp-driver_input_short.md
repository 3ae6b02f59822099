# cp: driver inputs shorted to their first outputs

In the UP and DN driver chains the input via first sat on the Metal1 link between each stage's two gates. Its Metal2 landing came within 0.005 um of the Metal2 link between the stage's drains, which runs 0.255 um to the side, and the extraction merged them: UP and DN became the outputs of their own first inverters. The input now lands on a short Metal1 stub 0.55 um to the left of the gate link, and `signoff extract signoff/cp.toml cp` matches the schematic.
