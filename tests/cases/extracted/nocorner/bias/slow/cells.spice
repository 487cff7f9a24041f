* fs_core, extracted by Magic
