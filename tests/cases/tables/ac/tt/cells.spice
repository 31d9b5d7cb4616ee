* cells of a test run
* bpf_core, extracted by Magic
.subckt bpf_core IN OUT
.ends bpf_core
