top deck
.include tests/cases/model_absent.sp
