* amplifier blocks, leaves first
.include ../blocks/transformer.sp
.include ../blocks/coil.sp
.include ../blocks/ncap_core.sp
.include ../blocks/lna_stage.sp
.include ../blocks/bias.sp
.include ../blocks/detector.sp
.include ../blocks/ulu_span.sp
