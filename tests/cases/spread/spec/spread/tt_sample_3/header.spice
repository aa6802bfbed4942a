* tt sample 3
.option seed=3 num_threads=1
