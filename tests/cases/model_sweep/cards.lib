* Cards for the section checks
.lib tt
.model velqa velqa_lna a1=8.8 a3=245 fc=2.44e9 q=3
.endl tt
.lib slow_cold
.model velqa velqa_lna a1=8.1 a3=260 fc=2.43e9
+ q=3.1
.endl slow_cold
.lib fast_hot
.model other velqa_lna a1=9.2 a3=230
.endl fast_hot
