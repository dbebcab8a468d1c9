* Section left open
.lib tt
.model velqa velqa_lna a1=8.8 a3=245 fc=2.44e9 q=3
