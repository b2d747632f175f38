* inner
.include tests/cases/model_leaf.sp
r1 a 0 1k
.control
pre_osdi build/osdi/spinvalve.osdi
.endc
