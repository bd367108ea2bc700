* Ideal mirrors for the mirror bench's proof: the reference current develops a
* voltage across R1 and G1 sinks m (1 + gain_error) times that current at the
* output, whatever the output voltage. The PMOS mirror sources its output current
* from s. The test sets gain_error.

.subckt mirror_s iref iout vcas s b
R1 iref s 10k
G1 iout s iref s {1 * (1 + gain_error) / 10k}
.ends mirror_s

.subckt mirror_m iref iout vcas s b
R1 iref s 10k
G1 iout s iref s {2 * (1 + gain_error) / 10k}
.ends mirror_m

.subckt mirror_l iref iout vcas s b
R1 iref s 10k
G1 iout s iref s {4 * (1 + gain_error) / 10k}
.ends mirror_l

.subckt mirror_pmos_m iref iout vcas s b
R1 s iref 10k
G1 s iout s iref {2 * (1 + gain_error) / 10k}
.ends mirror_pmos_m
