# Model eyes

The figures below come from the SystemVerilog model `model/lvds_rx_model.sv`, driven by `model/tb_eye.sv` with a long PRBS through the step response of the 10 cm line. No figure here comes from a transistor run. Each run uses the model table and the line response of its corner from the folder named in the command below.

Each run sends 100000 bits at 600 Mb/s with 200 mV of settled pin differential at a common mode of 0.85 V. The supply carries a 100 mV peak-to-peak 50 MHz trapezoid with 1 ns edges, centred on the corner's supply in the table. The pins are sampled every 10 ps. You can repeat the runs with

```
make eyes EYE_TABLES=build/eye_tables EYE_BITS=100000 EYE_VCM=0.85
```

| corner | pattern | supply (V) | bits | eye opening (ps) | jitter pp (ps) | bit errors | mean delay (ps) | latency (ps) | unmatched edges |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | PRBS7 | 1.80 | 100000 | 1560.9 | 105.7 | 0 | 613.6 | 1683.8 | 0 |
| tt | PRBS15 | 1.80 | 100000 | 1557.2 | 109.4 | 0 | 613.6 | 1683.8 | 0 |
| ss_cold | PRBS7 | 1.62 | 100000 | 1544.4 | 122.2 | 0 | 790.2 | 1860.4 | 0 |
| ss_cold | PRBS15 | 1.62 | 100000 | 1538.9 | 127.8 | 0 | 790.2 | 1860.4 | 0 |
| ss_hot | PRBS7 | 1.62 | 100000 | 1471.7 | 195.0 | 0 | 821.4 | 1894.5 | 0 |
| ss_hot | PRBS15 | 1.62 | 100000 | 1465.1 | 201.6 | 0 | 821.3 | 1894.4 | 0 |
| ff_cold | PRBS7 | 1.98 | 100000 | 1598.8 | 67.8 | 0 | 464.7 | 1532.6 | 0 |
| ff_cold | PRBS15 | 1.98 | 100000 | 1592.5 | 74.2 | 0 | 464.7 | 1532.6 | 0 |

The jitter is the peak-to-peak spread of every OUT edge time against the ideal bit clock of the source, and the eye opening is one UI less that spread. The mean delay runs from the zero crossing of the pin differential to the OUT edge. The latency runs from the source's bit boundary to the OUT edge and so includes the line. A sampler placed at the bit centre plus the latency counts the bit errors, and a bit that falls after the end of the run counts as an error. An unmatched edge is an OUT edge on no transmitted edge of its direction, or a transmitted edge without exactly one OUT edge.

![Eye of ss_hot, PRBS15](images/model_eye.png)

The picture shows the run with the smallest eye opening (ss_hot, PRBS15). The left half folds the pin differential of a stretch of the run over two UI, and the right half is the histogram of the OUT edge times modulo one UI.
