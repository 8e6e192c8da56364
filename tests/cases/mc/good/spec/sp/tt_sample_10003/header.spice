* tt sample 10003
.option seed=10003
