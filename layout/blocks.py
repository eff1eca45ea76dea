import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bias import draw_bias  # noqa: E402
from draw import write  # noqa: E402
from rf_esd import draw_esd  # noqa: E402
from stage import draw_stage  # noqa: E402

# every block is drawn into one layout in this order, because the kit's PCell variants are numbered
# across the layout and a block script run alone gives the same geometry under other cell names
write(draw_stage("lna_stage1"))
write(draw_stage("lna_stage2"))
write(draw_bias("bias"))
write(draw_esd("rf_esd"))
