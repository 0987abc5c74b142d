xtin rfin base emit 0 lna_tin
xcore1 base emit out1 vcas vbias 0 lna_q1core
xitx out1 vdd base2 emit2 0 lna_itx
xcore2 base2 emit2 out2 vcas vbias2 0 lna_q2core
ktin l.xtin.xlb.l1 l.xtin.xle.l1 {{ tin_k }}
{% for line in itx_k_lines %}{{ line }}
{% endfor %}
