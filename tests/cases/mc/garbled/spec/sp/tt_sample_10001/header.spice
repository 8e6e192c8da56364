* tt sample 10001
.option seed=10001
