xstage1 rfin out1 vcas vbias 0 lna_stage1
xitx out1 vdd base2 emit2 0 lna_itx
xcore2 base2 emit2 out2 vcas vbias2 0 lna_q2core
ktin l.xstage1.xlb.l1 l.xstage1.xle.l1 {{ tin_k }}
{% for line in itx_k_lines %}{{ line }}
{% endfor %}
