* Test devices
.model test_nmos nmos level=1 vto=0.4
.model test_pmos pmos level=1 vto=-0.4
