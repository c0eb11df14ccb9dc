// Views of the kit cells for the view ratio tests
#pragma once

#include <cstdlib>
#include <string>

#include "viewratios/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::viewratios {

// Device lines as Magic's ext2spice writes them for the kit layouts, with geometry in microns
inline const std::string inv_extracted =
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\n"
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
    ".ends\n";

inline const std::string buf_extracted =
    ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n"
    "X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15\n"
    "X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15\n"
    "X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15\n"
    "X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15\n"
    ".ends\n";

inline const std::string nand2_extracted =
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15\n"
    "X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n"
    "X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n"
    "X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15\n"
    "C0 Y VPWR 0.21151f\n"
    "C1 VPWR VNB 0.36319f\n"
    ".ends\n";

// The netlist of record, from the kit's own SPICE
inline View record_view(const std::string& cell) {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error("PDK_ROOT is not set, so the kit's SPICE cannot be read");
  std::string file = std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  return read_view(read_text(file), file, cell);
}

}  // namespace omleak::viewratios
