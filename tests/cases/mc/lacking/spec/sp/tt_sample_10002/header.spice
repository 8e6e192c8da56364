* tt sample 10002
.option seed=10002
