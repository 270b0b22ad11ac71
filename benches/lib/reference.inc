* bias reference: 1 uA on avdd with 1 GOhm of output resistance, 2 pF of pin capacitance and 10 kOhm of pad wiring
* A mirror here made a fast stiff node at its gates, and the 2 pF straight on ibias stopped transients with
* 'timestep too small' at a clock edge. Behind the 10 kOhm that run finished, but other runs still stop at ibias_pad.
iref_bench avdd ibias_pad 1u
rref_bench avdd ibias_pad 1g
cref_bench ibias_pad 0 2p
rpad_bench ibias_pad ibias 10k
