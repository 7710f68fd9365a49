# Cascode bias diodes too weak

In the first rx_bias the diode devices that set the cascode gates were 1 µm wide. They ran far into strong inversion on their share of the reference, so VCP came out at 0.24 V and VCN at 1.44 V at tt. Both cascodes of rx_preamp then fell into triode and the output had no swing.

The diode and mirror sizes of rx_bias were reworked. The present cell gives VCP 0.77 V and VCN 0.89 V at tt, which keeps the folded-cascode devices saturated across the input common-mode range.
