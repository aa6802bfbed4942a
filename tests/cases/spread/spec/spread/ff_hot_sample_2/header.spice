* ff_hot sample 2
.option seed=2 num_threads=1
