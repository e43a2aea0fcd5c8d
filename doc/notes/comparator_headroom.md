# Preamplifier headroom

## Design

The preamplifier pair works from a tail mirrored from vbn_pre, three times the bias diode (30 uA at tt), into two 24 kOhm res_high_po loads. The bias current tracks the res_high_po body, so the load drop stays near 0.36 V at every corner and the latch inputs sit near vdda - 0.36 V.

The high end of the section common mode is the hard case for the pair. At ss_cold, 1.62 V, with +110 mV differential, every preamplifier device stays saturated over the section range that buffer_dc reads there (1.09 to 1.30 V), and still at 1.40 V:

| Common mode | Device | Current | Vds - Vdsat |
|---|---|---|---|
| 1.09 V | XMip (on side) | 24.1 uA | 625 mV |
| 1.09 V | XMin (off side) | 4.8 uA | 1177 mV |
| 1.09 V | XMtail | 28.9 uA | 145 mV |
| 1.30 V | XMip (on side) | 25.0 uA | 425 mV |
| 1.30 V | XMin (off side) | 5.2 uA | 993 mV |
| 1.30 V | XMtail | 30.2 uA | 318 mV |
| 1.40 V | XMip (on side) | 25.3 uA | 333 mV |
| 1.40 V | XMin (off side) | 5.3 uA | 905 mV |
| 1.40 V | XMtail | 30.6 uA | 401 mV |

## What fails

At 0.85 V common mode the tail leaves saturation at every corner by 28 to 40 mV and its current falls from 30 to about 21 uA. The tail Vdsat is fixed by the bias diode that it mirrors, and the pair needs about 0.78 V of Vgs, so there is no room left below about 0.95 V.

The comparator still works there. comparator_delay at ss_hot with the section tops at 0.9 V (pins near 0.85 V) decides in 0.62 ns, against 0.64 ns at 1.2 V. buffer_dc puts the lowest section node at 0.86 V at ss_hot, so the outer comparators do run with a tail in shallow triode there. We left it as it is, because the pair itself stays saturated and the decision time hardly moves.

## At the trip point

The comparator benches now drive comparator 0 through the follower and its own sections. At a comparator's trip point the two section nodes are equal, and with n+ + n- = 8 for every comparator they all sit at the same common mode, within 15 uV at every locked corner (buffer_dc):

| Corner | Common mode at the trip point | Lowest section node over ±150 mV |
|---|---|---|
| tt | 1.007 V | 0.903 V |
| ss_cold | 1.194 V | 1.092 V |
| ss_hot | 0.961 V | 0.859 V |
| ff_cold | 1.038 V | 0.933 V |

The tail therefore stays just above the 0.95 V edge at the trip point, even at ss_hot. The node reaches 0.86 V only on the widest section far from its own threshold (sn0 with +150 mV in), where the decision is not in doubt. Through the front end comparator 0 decides in 0.63 ns at ss_hot, and its offset sigma there is 5.07 mV over 40 samples (4.87 mV at ss_cold).
