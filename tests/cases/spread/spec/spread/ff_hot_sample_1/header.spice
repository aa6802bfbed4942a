* ff_hot sample 1
.option seed=1 num_threads=1
