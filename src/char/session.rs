//! One ngspice session for a corner: every cell's batches, run in turn, then read back.

use std::path::Path;
use std::process::Command;

use crate::char::engine::{batches, collect, subckt_ports, CellSource};
use crate::char::model::{CellModel, Corner};
use crate::error::{Error, Result};

pub fn characterise(corner: &Corner, cells: &[CellSource], folder: &Path) -> Result<Vec<CellModel>> {
    let name = folder.display().to_string();
    std::fs::create_dir_all(folder).map_err(|e| Error::in_file(&name, format!("cannot make the folder: {e}")))?;
    let kit = std::env::var("PDK_ROOT").map_err(|_| Error::in_file("udgrid char", "PDK_ROOT is not set"))?;
    let spiceinit = Path::new(&kit).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    std::fs::copy(&spiceinit, folder.join(".spiceinit"))
        .map_err(|e| Error::in_file(&spiceinit.display().to_string(), format!("cannot copy: {e}")))?;

    let mut control = String::from("udgrid char session\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
    let mut plans = Vec::new();
    for cell in cells {
        let ports = subckt_ports(&cell.netlist, &cell.name)?;
        for pin in cell.logic.inputs.iter().chain(cell.logic.outputs.iter().map(|(pin, _)| pin)) {
            if !ports.iter().any(|port| port.eq_ignore_ascii_case(pin)) {
                return Err(Error::in_file(&cell.netlist.display().to_string(), format!("{} has no port {pin}", cell.name)));
            }
        }
        let batch = batches(cell, corner, &ports);
        for (file, text) in &batch.files {
            let path = folder.join(file);
            std::fs::write(&path, text).map_err(|e| Error::in_file(&path.display().to_string(), format!("cannot write: {e}")))?;
        }
        control.push_str(&batch.control);
        plans.push(batch.planned);
    }
    control.push_str("quit\n.endc\n.end\n");
    std::fs::write(folder.join("session.sp"), &control).map_err(|e| Error::in_file(&name, format!("cannot write session.sp: {e}")))?;

    let output = Command::new("ngspice")
        .args(["-b", "session.sp"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .output()
        .map_err(|e| Error::in_file("ngspice", format!("cannot run: {e}")))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let _ = std::fs::write(folder.join("session.log"), &log);
    check_log(&log, output.status.success(), &name)?;

    cells
        .iter()
        .zip(&plans)
        .map(|(cell, planned)| collect(cell, corner, planned, folder, &log))
        .collect()
}

/// An ngspice run that failed or printed an error stops characterisation.
pub fn check_log(log: &str, success: bool, folder: &str) -> Result<()> {
    let failure = log.lines().find(|line| {
        let lower = line.trim_start().to_lowercase();
        lower.starts_with("error") || lower.contains("fatal") || lower.contains("timestep too small") || lower.contains("singular matrix")
    });
    match (success, failure) {
        (_, Some(line)) => Err(Error::in_file(folder, format!("ngspice: {}", line.trim()))),
        (false, None) => Err(Error::in_file(folder, "ngspice ended with a failure; see session.log")),
        _ => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_fail_the_session() {
        assert!(check_log("Note: all fine\n", true, "f").is_ok());
        assert!(check_log("Error: no such vector v(o9)\n", true, "f").unwrap_err().to_string().contains("no such vector"));
        assert!(check_log("doAnalyses: TRAN:  Timestep too small\n", true, "f").is_err());
        assert!(check_log("", false, "f").unwrap_err().to_string().contains("failure"));
    }
}
