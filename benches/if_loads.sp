* IF pin loads of every whole-circuit bench: 1 kohm differential and 2 pF from each pin to ground
rifi ifi_p ifi_n 1k
cifip ifi_p 0 2p
cifin ifi_n 0 2p
rifq ifq_p ifq_n 1k
cifqp ifq_p 0 2p
cifqn ifq_n 0 2p
