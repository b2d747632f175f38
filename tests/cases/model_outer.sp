top deck
.include tests/cases/model_inner.sp
v1 a 0 1
