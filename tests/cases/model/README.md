# Test inputs for model/

| file | deck | what |
|---|---|---|
| rc_node_ac.dat | rc_node.cir | ac, complex `y`: a node of 2 pF and 100 kOhm a side, read as per-side current over differential voltage (5 uS and 1 pF), written by ngspice 45 as the model bench's block deck writes its vectors |

The synthetic result folders that the model's tests use are written at test time by tests/test_model_common.py.
