* Next stage on each output: 2 pF and 20 kohm
cload_outi_p outi_p 0 2p
cload_outi_n outi_n 0 2p
cload_outq_p outq_p 0 2p
cload_outq_n outq_n 0 2p
rload_outi_p outi_p 0 20k
rload_outi_n outi_n 0 20k
rload_outq_p outq_p 0 20k
rload_outq_n outq_n 0 20k
